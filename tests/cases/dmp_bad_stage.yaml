# A block parameter file whose second biased stage names a drive leaves.yaml does not have.
# Applied (tests/conftest.py mutate) to a copy of params/dmp8_9.yaml saved under another name:
# the error must name that file, not params/dmp8_9.yaml (issue 12 item 6).
set:
  circuit.biased_stages: [d2, d8]
