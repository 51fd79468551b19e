[[miss]]
test = "tests/test_rowguard.py::test_lef_unknown_statement_refused[class_misspelt]"
reason = "a [[miss]] entry, which rowguard decks leaves to the pytest conftest"
