<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>PrescalerSliceGenerator QA: pair symmetry (issue 4)</description>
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
# Pair symmetry deck. Batch use:
#   klayout -b -r qa/pair_symmetry.lydrc -rd gds=X.gds -rd top=CELL -rd spec=spec.json \
#           [-rd report=out.lyrdb] [-rd text=out.txt]
# The spec (JSON, psg/verify/qa.py) names the pairs: {"name", "nets": [A, B], "by": "gate"|"drain"},
# the mirror axis x = axis_x (um), the window margin, and every layer number.
#
# For each pair and each half: the half's net is found from its label (LAYER.text, string == net),
# flooded through the connect stack; its devices are the Activ islands that carry a gate finger on
# the net (by gate) or a source/drain region on it (by drain), or the poly resistors (by res: a
# PolyRes body with the GatPoly heads touching it) with a head on the net. Then
#   window   half A's devices and half B's devices mirrored about x = axis_x, their bounding box
#            grown by margin: inside it, every sym layer (Activ, GatPoly, Cont, Metal1) mirrored
#            must XOR to nothing against the mirrored window
#   routing  the half's own nets (the pair net, plus the source/drain nets of its devices that the
#            other half does not share, i.e. the drains) mirrored must XOR to nothing against the
#            other half's, on every route layer, over the whole net
# Exit status: 0 when clean, 1 on any violation, 2 when the input is unusable.
require 'json'

$stdout.sync = true
begin
  spec = JSON.parse(File.read($spec))
rescue => e
  $stderr.puts "pair_symmetry: cannot read spec #{$spec.inspect}: #{e}"
  exit(2)
end
gds_path = $gds or (puts "pair_symmetry: -rd gds= missing"; exit(2))
report_path = $report || "pair_symmetry.lyrdb"
text_path = $text || "pair_symmetry.txt"

ly = RBA::Layout.new
ly.read(gds_path)
top = $top ? ly.cell($top) : ly.top_cell
if top.nil?
  $stderr.puts "pair_symmetry: no top cell #{$top.inspect} in #{gds_path}"
  exit(2)
end
dbu = ly.dbu
um = lambda { |v| (v / dbu).round }

rdb = RBA::ReportDatabase.new("pair_symmetry")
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
  region.each { |p| it.add_value(p.to_dtype(dbu)) } if region
end

layers = spec["layers"]
l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(ly, top, []))
reg = {}
need = (spec["connect"].flatten + ["Activ", "GatPoly"] + spec["sym_layers"] + spec["route_layers"]).uniq - ["SD"]
need.each do |name|
  ld = layers[name] or raise "spec has no layer #{name}"
  reg[name] = l2n.make_layer(ly.layer(ld[0], ld[1]), name)
end
reg["SD"] = reg["Activ"] - reg["GatPoly"]
l2n.register(reg["SD"], "SD")
reg.each_value { |r| l2n.connect(r) }
spec["connect"].each { |a, b| l2n.connect(reg[a], reg[b]) }
l2n.extract_netlist
activ = reg["Activ"].merged
gates_all = (reg["GatPoly"] & reg["Activ"]).merged
sd_all = reg["SD"].merged
polyres = reg["PolyRes"] ? reg["PolyRes"].merged : RBA::Region.new
gatpoly = reg["GatPoly"].merged

# mirror about the vertical line x = axis_x
ax2 = um.call(2 * spec["axis_x"])
mirror = RBA::Trans.new(RBA::Trans::M90, RBA::Vector.new(ax2, 0))
margin = um.call(spec["margin"])

# labels: net name -> nets reached from its text(s) on any label layer
label_nets = lambda do |name|
  found = []
  spec["label_layers"].each do |m|
    tl = layers["#{m}.text"] or next
    next unless reg[m]
    it = RBA::RecursiveShapeIterator.new(ly, top, ly.layer(tl[0], tl[1]))
    until it.at_end?
      s = it.shape
      if s.is_text? && s.text.string == name
        p = s.text.transformed(it.trans).trans.disp
        n = l2n.probe_net(reg[m], RBA::DPoint.new(p.x * dbu, p.y * dbu))
        found << n if n && found.none? { |f| f.cluster_id == n.cluster_id }
      end
      it.next
    end
  end
  found
end

inner_point = lambda do |poly|
  tz = poly.decompose_trapezoids(0).first
  RBA::DPoint.new(tz.bbox.center.x * dbu, tz.bbox.center.y * dbu)
end

sd_nets = lambda do |islands|
  out = []
  (sd_all & islands).merged.each do |poly|
    n = l2n.probe_net(reg["SD"], inner_point.call(poly))
    out << n if n && out.none? { |o| o.cluster_id == n.cluster_id }
  end
  out
end

(spec["pairs"] || []).each do |pair|
  pname, by = pair["name"], pair["by"]
  halves = pair["nets"].map do |name|
    nets = label_nets.call(name)
    if nets.empty?
      violation.call("labels", "pair #{pname}: no label #{name} on a drawn shape of #{spec['label_layers'].join('/')}")
      next nil
    end
    if nets.size > 1
      violation.call("labels", "pair #{pname}: label #{name} sits on #{nets.size} separate nets")
    end
    net = nets.first
    touch = if by == "gate"
              gates_all.interacting(l2n.shapes_of_net(net, reg["GatPoly"], true))
            elsif by == "res"     # the net's resistor heads: its GatPoly touching a resistor body
              l2n.shapes_of_net(net, reg["GatPoly"], true).merged.interacting(polyres)
            else
              sd_all.interacting(l2n.shapes_of_net(net, reg["SD"], true))
            end
    islands = if by == "res"      # each resistor whole: body and both heads
                bodies = polyres.interacting(touch)
                (bodies + gatpoly.interacting(bodies)).merged
              else
                activ.interacting(touch)
              end
    if islands.is_empty?
      violation.call("devices", "pair #{pname}: net #{name} reaches no device #{by}")
      next nil
    end
    notes << "pair #{pname}: #{name} has #{islands.count} device island(s), #{touch.count} #{by} region(s)"
    { "name" => name, "net" => net, "islands" => islands }
  end
  next if halves.include?(nil)
  a, b = halves
  if a["net"].cluster_id == b["net"].cluster_id
    violation.call("devices", "pair #{pname}: #{a['name']} and #{b['name']} are the same net")
    next
  end

  # window: A's devices and B's devices mirrored, grown by the margin; compare against its mirror
  win = (a["islands"].bbox + b["islands"].bbox.transformed(mirror)).enlarged(margin, margin)
  wa, wb = RBA::Region.new(win), RBA::Region.new(win.transformed(mirror))
  spec["sym_layers"].each do |lname|
    la = (reg[lname] & wa).merged.transformed(mirror)
    lb = (reg[lname] & wb).merged
    x = la ^ lb
    unless x.is_empty?
      violation.call("symmetry", "pair #{pname}: #{lname} of #{a['name']} mirrored about x=#{spec['axis_x']} " \
                     "differs from #{b['name']} (#{x.count} region(s), #{(x.area * dbu * dbu).round(5)} um2)", x)
    end
  end

  # routing: the pair's own nets (pair net + unshared source/drain nets), mirrored, over the whole net;
  # skipped only where the spec says the halves' own nets are not mirror partners in the schematic
  # (e.g. a latch's clock pair, whose drains feed two different pairs)
  if pair.fetch("route", true) == false
    notes << "pair #{pname}: devices compared; routing not compared (#{pair['why'] || 'spec: route false'})"
    next
  end
  sa, sb = sd_nets.call(a["islands"]), sd_nets.call(b["islands"])
  ids_a, ids_b = sa.map(&:cluster_id), sb.map(&:cluster_id)
  own_a = [a["net"]] + sa.reject { |n| ids_b.include?(n.cluster_id) || n.cluster_id == a["net"].cluster_id }
  own_b = [b["net"]] + sb.reject { |n| ids_a.include?(n.cluster_id) || n.cluster_id == b["net"].cluster_id }
  if own_a.size != own_b.size
    violation.call("routing", "pair #{pname}: #{a['name']} half has #{own_a.size} own net(s), " \
                   "#{b['name']} half #{own_b.size}")
  end
  notes << "pair #{pname}: #{own_a.size} own net(s) per half compared on #{spec['route_layers'].join('/')}"
  spec["route_layers"].each do |lname|
    ra, rb = RBA::Region.new, RBA::Region.new
    own_a.each { |n| ra += l2n.shapes_of_net(n, reg[lname], true) }
    own_b.each { |n| rb += l2n.shapes_of_net(n, reg[lname], true) }
    x = ra.merged.transformed(mirror) ^ rb.merged
    unless x.is_empty?
      violation.call("routing", "pair #{pname}: #{lname} routing of #{a['name']} half mirrored differs from " \
                     "#{b['name']} half (#{x.count} region(s), #{(x.area * dbu * dbu).round(5)} um2)", x)
    end
  end
end
if (spec["pairs"] || []).empty?
  notes << "no pairs in the spec: nothing to compare"
end

rdb.save(report_path)
File.open(text_path, "w") do |f|
  f.puts "DECK\tpair_symmetry\t#{top.name}\t#{gds_path}"
  notes.each { |n| f.puts "NOTE\t#{n}" }
  viols.each { |c, m| f.puts "VIOLATION\t#{c}\t#{m}" }
  f.puts(viols.empty? ? "RESULT\tPASS" : "RESULT\tFAIL\t#{viols.size}")
end
viols.each { |c, m| puts "pair_symmetry VIOLATION [#{c}] #{m}" }
puts "pair_symmetry: #{viols.empty? ? 'PASS' : "FAIL (#{viols.size})"} #{top.name}"
exit(viols.empty? ? 0 : 1)
]]></text>
</klayout-macro>
