# wq_ctrl routed netlist: the kit's Verilog cell models fail in Icarus at zero delay

**Seen.** The bench on the model's vectors (tests/logic/tb_vectors.sv), run in Icarus on the
flow's routed netlist (6_final.v of `flow/run.sh`, 2026-12-24) with the kit's
`sg13g2_stdcell.v`, failed 13 of 85 cases: every trial code and decision was right, but code1
read 0 where 4 was expected, while trim1 after done read 4. On the synthesised netlist
(1_2_yosys.v) all 85 cases failed, code1 and code2 reading 0. An SDF from OpenSTA
(`write_sdf`) did not load in Icarus (syntax errors on the escaped instance names), so the run
stayed at zero delay.

**Cause.** The simulation, not the netlist. The kit's flops are user primitives whose output
changes in the clock edge's own time step; with no delay, a flop that samples another flop's
output on the same edge, or behind a clock buffer a few delta steps later, can take the new
value. Code1's four flops and trial's take the same mid_code() value on the same edge; only
the register values differ.

**Fix.** `tests/logic/run.sh gates` gives each cell of the netlist the function that the kit's
Liberty states (Yosys `read_liberty` without `-lib`, then `write_verilog`): flops become
`always @(posedge clk)` blocks with non-blocking assignments, which do not race. On that view
the routed netlist passes all three benches (failures = 0, unknown_outputs = 0), and
`flow/run.sh` runs it after each flow. The check is not blind: of ten netlists with one
sg13g2_nor2_1 swapped for a sg13g2_nand2_1 (the 1st, 3rd, ... 19th), nine failed (5 to 1546
failures); the one that passed swapped a gate on zchk_q; whether that change can reach an output was not analysed.
