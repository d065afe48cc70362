* cells of the run (made up for tests/test_datasheet.py)
.subckt wq_mix vdd vss
.ends wq_mix
