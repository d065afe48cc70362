* cells of the run (made up for tests/test_datasheet.py)
* wq_core, extracted by Magic
.subckt wq_core vdd vss
.ends wq_core
