# deliberate test bug: the first timing arc related to pin IN made related to INX, a pin that does not exist
# design: view lib/liberty/psg_typ_1p20V_25C.lib (a copy of the committed tt library)
# caught by: the OpenSTA read of the library (a warning or error on the unknown pin)
# test: tests/test_liberty.py::test_sta_check_catches_a_broken_library
0,/related_pin : "IN";/s//related_pin : "INX";/
