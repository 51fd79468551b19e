# Test cases that fail today.

[[miss]]
test = "tests/test_rowguard.py::test_lef_unknown_statement_refused[class_misspelt]"
reason = "a [[miss]] entry, which rowguard decks leaves to the pytest conftest"

[[deck]]
cell = "on12_inv_1_pin_off_track"
reason = "a pin off its li1 track breaks a template rule that neither deck checks"
