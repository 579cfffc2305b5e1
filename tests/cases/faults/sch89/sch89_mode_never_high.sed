# deliberate test bug: the count bench never raises MODE (its MODE source held at 0 V), so no period of 9 is asked for
# design: bench of the 8/9 schematic count (bench/dmp_count.sp.j2 as psg.circuits.sim.dmp_deck writes it)
# caught by: the 8/9 count check (psg.circuits.sim.dmp_count + dmp_ok: NEED periods of 9 in mode high)
# test: tests/test_circuits.py::test_dmp_counts_8_then_9[tt-4]
s/^(VMODE mode 0) pwl\(.*\)$/\1 0/
