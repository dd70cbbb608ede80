* typed-in input file for tests/test_datasheet.py; its hash is in the test reports
