<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>PrescalerSliceGenerator QA: bias track (the issue "Every leaf laid out on the template")</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>psg</group-name>
 <menu-path/>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text><![CDATA[
# Bias track deck. Batch use:
#   klayout -b -r qa/bias_track.lydrc -rd gds=X.gds -rd top=CELL -rd spec=spec.json \
#           [-rd report=out.lyrdb] [-rd text=out.txt]
# The spec (JSON) is written by psg/verify/qa.py from psg.tech / the template / the schematic:
# every layer number comes from it, none is typed here.
#
# A track marked "routed" is a bias net without a template track (the CML template: VBN is a pin routed like a
# signal): the net is found by its label on any metal and placement/edges do not apply; rails, sd and gates do.
# Checks, per bias track of the spec:
#   placement  the net's bias-layer shapes contain the template box (0..width, y +- w/2) and the
#              part that spans the full cell width is exactly that box (not moved, not wider)
#   edges      the track reaches x = 0 and x = width (abutment connects it)
#   rails      flooded through the connect stack, the track's net is none of the rail nets
#   sd         the net reaches no source/drain Activ unless the spec allows it (diode drain)
#   gates      gate fingers (GatPoly & Activ) on the net == the schematic's count
# Exit status: 0 when clean, 1 on any violation, 2 when the input is unusable.
require 'json'

$stdout.sync = true
begin
  spec = JSON.parse(File.read($spec))
rescue => e
  $stderr.puts "bias_track: cannot read spec #{$spec.inspect}: #{e}"
  exit(2)
end
gds_path = $gds or (puts "bias_track: -rd gds= missing"; exit(2))
report_path = $report || "bias_track.lyrdb"
text_path = $text || "bias_track.txt"

ly = RBA::Layout.new
ly.read(gds_path)
top = $top ? ly.cell($top) : ly.top_cell
if top.nil?
  $stderr.puts "bias_track: no top cell #{$top.inspect} in #{gds_path}"
  exit(2)
end
dbu = ly.dbu
um = lambda { |v| (v / dbu).round }

rdb = RBA::ReportDatabase.new("bias_track")
rdb.top_cell_name = top.name
rdb.original_file = gds_path
rcell = rdb.create_cell(top.name)
viols = []
notes = []
violation = lambda do |cat, msg, region = nil|
  viols << [cat, msg]
  c = rdb.category_by_path(cat) || rdb.create_category(cat)
  it = rdb.create_item(rcell.rdb_id, c.rdb_id)
  it.add_value(msg)
  if region
    region.each { |p| it.add_value(p.to_dtype(dbu)) }
  end
end

# ---- connectivity --------------------------------------------------------------------------
layers = spec["layers"]
l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(ly, top, []))
reg = {}
need = (spec["connect"].flatten + ["Activ", "GatPoly", spec["bias"]["layer"]] +
        spec["rails"].map { |r| r["layer"] }).uniq - ["SD"]
need.each do |name|
  ld = layers[name] or raise "spec has no layer #{name}"
  reg[name] = l2n.make_layer(ly.layer(ld[0], ld[1]), name)
end
reg["SD"] = reg["Activ"] - reg["GatPoly"]          # source/drain: Activ outside the gates
l2n.register(reg["SD"], "SD")
reg.each_value { |r| l2n.connect(r) }
spec["connect"].each { |a, b| l2n.connect(reg[a], reg[b]) }
l2n.extract_netlist
gates_all = (reg["GatPoly"] & reg["Activ"]).merged

width = spec["width"]
wd = um.call(width)
bl = spec["bias"]["layer"]
bw = spec["bias"]["width"]

probe = lambda { |layer, x, y| l2n.probe_net(reg[layer], RBA::DPoint.new(x, y)) }

rail_nets = []
spec["rails"].each do |r|
  n = probe.call(r["layer"], width / 2.0, r["y"])
  if n.nil?
    violation.call("rails", "no #{r['layer']} rail #{r['net']} at y=#{r['y']}")
  else
    rail_nets << [r, n]
  end
end

track_nets = {}
spec["bias"]["tracks"].each do |tr|
  net_name, y = tr["net"], tr["y"]
  tag = net_name        # every message names the track it is about (a template track by its net)
  if tr["routed"]
    tag = "#{net_name} (routed, no template track)"
    net = nil
    spec["label_layers"].each do |m|
      lbl = layers["#{m}.text"]
      next unless lbl && reg[m]
      it = RBA::RecursiveShapeIterator.new(ly, top, ly.layer(lbl[0], lbl[1]))
      until it.at_end?
        s = it.shape
        if s.is_text? && s.text.string == net_name
          p = s.text.transformed(it.trans).trans.disp
          net ||= l2n.probe_net(reg[m], RBA::Point.new(p.x, p.y))
        end
        it.next
      end
    end
    if net.nil?
      violation.call("placement", "#{tag}: no label #{net_name} on a metal that reaches a shape")
      next
    end
  end
  expect = RBA::Box.new(0, um.call((y || 0) - bw / 2.0), wd, um.call((y || 0) + bw / 2.0))
  net ||= probe.call(bl, width / 2.0, y)
  if net.nil?
    violation.call("placement", "#{tag}: no #{bl} at the track position x=#{width / 2.0}, y=#{y}",
                   RBA::Region.new(expect))
    # still follow the net from its label, if any, for the remaining checks
    lbl = layers["#{bl}.text"]
    if lbl
      it = RBA::RecursiveShapeIterator.new(ly, top, ly.layer(lbl[0], lbl[1]))
      until it.at_end?
        s = it.shape
        if s.is_text? && s.text.string == net_name
          p = s.text.transformed(it.trans).trans.disp
          net ||= l2n.probe_net(reg[bl], RBA::Point.new(p.x, p.y))
        end
        it.next
      end
    end
    next if net.nil?
  end
  other = track_nets.find { |_, n| n.cluster_id == net.cluster_id }
  violation.call("tracks", "#{tag}: same net as track #{other[0]}") if other
  track_nets[net_name] = net

  unless tr["routed"]
  shapes = l2n.shapes_of_net(net, reg[bl], true).merged
  missing = RBA::Region.new(expect) - shapes
  unless missing.is_empty?
    violation.call("placement", "#{tag}: template box 0..#{width} x #{(y - bw / 2.0).round(4)}..#{(y + bw / 2.0).round(4)} " \
                   "not covered (#{(missing.area * dbu * dbu).round(4)} um2 missing)", missing)
  end
  [[0, "x=0"], [wd, "x=#{width}"]].each do |x, edge|
    probe_box = RBA::Box.new([x - 1, 0].max, expect.bottom, [x + 1, wd].min, expect.top)
    if (RBA::Region.new(probe_box) - shapes).is_empty? == false
      violation.call("edges", "#{tag}: track does not reach the cell edge #{edge}", RBA::Region.new(probe_box))
    end
  end
  # the part spanning the whole width: erode by (width/2 - 1 dbu) along x
  inside = shapes & RBA::Region.new(RBA::Box.new(0, top.bbox.bottom - 1, wd, top.bbox.top + 1))
  band = inside.sized(-(wd / 2 - 1), 0, 2)   # anisotropic: x only (mode 2 given, else (d, mode) is meant)
  unless band.is_empty?
    bb = band.bbox
    if bb.bottom != expect.bottom || bb.top != expect.top
      violation.call("placement", "#{tag}: full-width #{bl} spans y=#{(bb.bottom * dbu).round(4)}.." \
                     "#{(bb.top * dbu).round(4)}, template says #{(y - bw / 2.0).round(4)}..#{(y + bw / 2.0).round(4)}",
                     inside.interacting(band))
    end
  end
  end

  rail_nets.each do |r, rn|
    if rn.cluster_id == net.cluster_id
      violation.call("rails", "#{tag}: bias net is connected to the #{r['net']} rail at y=#{r['y']}",
                     l2n.shapes_of_net(net, reg[r["layer"]], true) & RBA::Region.new(
                       RBA::Box.new(0, um.call(r["y"]) - 1, wd, um.call(r["y"]) + 1)))
    end
  end

  sd = l2n.shapes_of_net(net, reg["SD"], true).merged
  allowed = (spec["bias"]["sd_allowed"] || {})[net_name]
  if !sd.is_empty? && !allowed
    violation.call("sd", "#{tag}: bias net reaches #{sd.count} source/drain Activ region(s); the schematic " \
                   "has no device with its drain or source on #{net_name}", sd)
  end
  notes << "#{tag}: #{sd.count} source/drain region(s) on the net (allowed: #{allowed ? 'yes' : 'no'})"

  gp = l2n.shapes_of_net(net, reg["GatPoly"], true)
  fingers = gates_all.interacting(gp)
  want = (spec["bias"]["gate_fingers"] || {})[net_name] || 0
  notes << "#{tag}: #{fingers.count} gate finger(s) on the net, schematic says #{want}"
  if fingers.count != want
    violation.call("gates", "#{tag}: #{fingers.count} gate finger(s) reach the track through its own " \
                   "connection, the schematic has #{want}", fingers)
  end
end

rdb.save(report_path)
File.open(text_path, "w") do |f|
  f.puts "DECK\tbias_track\t#{top.name}\t#{gds_path}"
  notes.each { |n| f.puts "NOTE\t#{n}" }
  viols.each { |c, m| f.puts "VIOLATION\t#{c}\t#{m}" }
  f.puts(viols.empty? ? "RESULT\tPASS" : "RESULT\tFAIL\t#{viols.size}")
end
viols.each { |c, m| puts "bias_track VIOLATION [#{c}] #{m}" }
puts "bias_track: #{viols.empty? ? 'PASS' : "FAIL (#{viols.size})"} #{top.name}"
exit(viols.empty? ? 0 : 1)
]]></text>
</klayout-macro>
