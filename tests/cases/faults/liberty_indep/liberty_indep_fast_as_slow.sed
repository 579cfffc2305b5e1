# deliberate test bug: the fast library (ff numbers) declaring itself the slow one: name, voltage, temperature
# design: Liberty library of every leaf
# caught by: independent Liberty bench (tests/test_liberty_indep.py): given as the ss library, its numbers against the ss bench
# test: tests/test_liberty_indep.py::test_fault_is_caught[liberty_indep_fast_as_slow]
# applied to a copy of lib/liberty/psg_fast_1p32V_m40C.lib
s/psg_fast_1p32V_m40C/psg_slow_1p08V_125C/g
s/^( *nom_voltage : )1\.32;/\11.08;/
s/^( *nom_temperature : )-40;/\1125;/
s/^( *voltage : )1\.32;/\11.08;/
s/^( *temperature : )-40;/\1125;/
s/^( *voltage_map \(VDD, )1\.32\);/\11.08);/
s/\(mos_ff, 1\.32 V, -40 C\)/(mos_ss, 1.08 V, 125 C)/
s/corner ff$/corner ss/
s/^( *vi(h|max) : )1\.3200;/\11.0800;/
