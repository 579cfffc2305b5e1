# Parasitic extraction of one cell with Magic (sourced with PSG_* variables set by psg/verify/pex.py).
# One Magic run per output folder: several ext2spice calls in one run silently skip netlists.
gds read $::env(PSG_GDS)
load $::env(PSG_TOP)
select top cell
if {$::env(PSG_MODE) eq "rc"} {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
} else {
    extract all
    ext2spice lvs
    ext2spice cthresh 0
}
ext2spice -o $::env(PSG_OUT)
quit -noprompt
