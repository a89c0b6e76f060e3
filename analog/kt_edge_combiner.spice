* kt_edge_combiner: balanced NAND-NOR-NAND tree ORing the eight cell pulses into clk600
.subckt kt_edge_combiner pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 clk600 vdd vss

* Every NAND2 and NOR2 is built as two stacks with the inputs in swapped order, so both
* inputs of a gate see the same stack position and every pulse has the same path delay.
* Pulses half a reference period apart share a first-level gate, which leaves each gate
* output 3T/8 to recover between pulses. The leading edge of a pulse runs through a pull-up,
* a pull-down and a pull-up, which are the strong devices, and the stacks are sized so the
* trailing path takes the same time in total. The first level is wider than its load needs
* to hold the mismatch skew between pulse paths to a few ps.

* first level, pulses 1 and 5
* strong pull-up, leading edge
Xor15_pa or15 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* strong pull-up, leading edge
Xor15_pb or15 pb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* trailing path matched to leading
Xor15_nat or15 pb1 or15_sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor15_nbb or15_sa pb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor15_nbt or15 pb5 or15_sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor15_nab or15_sb pb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* first level, pulses 3 and 7
* strong pull-up, leading edge
Xor37_pa or37 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* strong pull-up, leading edge
Xor37_pb or37 pb7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* trailing path matched to leading
Xor37_nat or37 pb3 or37_sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor37_nbb or37_sa pb7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor37_nbt or37 pb7 or37_sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor37_nab or37_sb pb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* first level, pulses 2 and 6
* strong pull-up, leading edge
Xor26_pa or26 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* strong pull-up, leading edge
Xor26_pb or26 pb6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* trailing path matched to leading
Xor26_nat or26 pb2 or26_sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor26_nbb or26_sa pb6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor26_nbt or26 pb6 or26_sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor26_nab or26_sb pb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* first level, pulses 4 and 8
* strong pull-up, leading edge
Xor48_pa or48 pb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* strong pull-up, leading edge
Xor48_pb or48 pb8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* trailing path matched to leading
Xor48_nat or48 pb4 or48_sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor48_nbb or48_sa pb8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor48_nbt or48 pb8 or48_sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* trailing path matched to leading
Xor48_nab or48_sb pb4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* second level, odd pulses
* trailing path matched to leading
Xodd_pat odd_b or15 odd_sa vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* trailing path matched to leading
Xodd_pbb odd_sa or37 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* trailing path matched to leading
Xodd_pbt odd_b or37 odd_sb vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* trailing path matched to leading
Xodd_pab odd_sb or15 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* pull-down carries the leading edge
Xodd_na odd_b or15 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down carries the leading edge
Xodd_nb odd_b or37 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second level, even pulses
* trailing path matched to leading
Xeven_pat even_b or26 even_sa vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* trailing path matched to leading
Xeven_pbb even_sa or48 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* trailing path matched to leading
Xeven_pbt even_b or48 even_sb vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* trailing path matched to leading
Xeven_pab even_sb or26 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* pull-down carries the leading edge
Xeven_na even_b or26 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down carries the leading edge
Xeven_nb even_b or48 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output NAND2
* leading edge into the buffer
Xclk_pa clk600 odd_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* leading edge into the buffer
Xclk_pb clk600 even_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* trailing path matched to leading
Xclk_nat clk600 odd_b clk_sa vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* trailing path matched to leading
Xclk_nbb clk_sa even_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* trailing path matched to leading
Xclk_nbt clk600 even_b clk_sb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* trailing path matched to leading
Xclk_nab clk_sb odd_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* first-level outputs to the NOR2 gates, equal length
cwire_or15 or15 vss 3f
cwire_or37 or37 vss 3f
cwire_or26 or26 vss 3f
cwire_or48 or48 vss 3f
* NOR2 outputs to the output NAND2, equal length
cwire_odd odd_b vss 5f
cwire_even even_b vss 5f
* route to the output buffer
cwire_clk600 clk600 vss 5f
.ends kt_edge_combiner
