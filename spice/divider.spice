* TSPC FLIP-FLOP
* The output is the complement of the input taken at the rising clock, and it floats while the clock is low.
.subckt divider_tspc input clock output vdd vss

* first stage, open while the clock is low
xfirst_input_p first_pull input vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high pfet stack, 1.5 times the nfet
xfirst_clock_p first clock first_pull vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as above
xfirst_input_n first input vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the logic gate before it

* second stage, precharged while the clock is low
xsecond_clock_p second clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge has half a cycle
xsecond_first_n second first second_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast discharge, shortens the output glitch
xsecond_clock_n second_stack clock vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above

* third stage, open while the clock is high
xthird_second_p output second vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the logic and an inverter, about 8 fF
xthird_second_n output second third_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kept below the second stage so the glitch stays small
xthird_clock_n third_stack clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above

* local wire loads
cfirst first vss 0.5f $ inside the cell
csecond second vss 0.5f $ inside the cell
.ends divider_tspc

* STATIC FLIP-FLOP
* The output flip-flop is static. A TSPC output glitches low for a moment at a rising clock while it holds a one,
* and the detector would take the recovery for a feedback edge.
.subckt divider_static data clock output vdd vss

* local clock phases
xclock_bar_p clock_bar clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives four pass and feedback gates
xclock_bar_n clock_bar clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xclock_true_p clock_true clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as above
xclock_true_n clock_true clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above

* MASTER LATCH
xmaster_pass_n master clock_bar data vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ open while the clock is low
xmaster_pass_p master clock_true data vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xmaster_bar_p master_bar master vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the slave pass gate
xmaster_bar_n master_bar master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xmaster_keep_p master_keep_pull master_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
xmaster_keep_clock_p master clock_bar master_keep_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps while the clock is high
xmaster_keep_clock_n master clock_true master_keep_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xmaster_keep_n master_keep_stack master_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper

* SLAVE LATCH
xslave_pass_n slave clock_true master_bar vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ open while the clock is high
xslave_pass_p slave clock_bar master_bar vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xslave_bar_p slave_bar slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feeds the keeper only
xslave_bar_n slave_bar slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xslave_keep_p slave_keep_pull slave_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper
xslave_keep_clock_p slave clock_true slave_keep_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps while the clock is low
xslave_keep_clock_n slave clock_bar slave_keep_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xslave_keep_n slave_keep_stack slave_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clocked keeper

* output driver
xoutput_p output slave vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the detector's fb input and its wire, about 20 fF
xoutput_n output slave vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet

* local wire loads
cclock_bar clock_bar vss 1f $ short local wire
cclock_true clock_true vss 1f $ short local wire
cmaster master vss 0.5f $ inside the cell
cmaster_bar master_bar vss 0.5f $ inside the cell
cslave slave vss 0.5f $ inside the cell
cslave_bar slave_bar vss 0.5f $ inside the cell
.ends divider_static

* DIVIDER
* A three-bit down counter loads N - 1 = 4 + n0 + 2 n1 after zero, so it repeats every N clocks.
* Every one of the eight states counts down to zero, so the counter leaves any power-up state within eight clocks.
* Each flip-flop takes the complement of its next bit, since the TSPC output inverts.
.subckt divider clk n0 n1 fb vdd vss

* BIT 0
* next bit0 = not q0 and (q2 or q1 or n0)
xnext0_q0_n next0_bar q0_bar next0_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack into one flip-flop input
xnext0_q2_n next0_stack q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xnext0_q1_n next0_stack q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xnext0_n0_n next0_stack n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xnext0_q0_p next0_bar q0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ single pfet path
xnext0_q2_p next0_pull1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three-high pfet stack
xnext0_q1_p next0_pull2 q1 next0_pull1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xnext0_n0_p next0_bar n0 next0_pull2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xflop0 next0_bar clk q0 vdd vss divider_tspc
xinvert0_p q0_bar q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives three gates
xinvert0_n q0_bar q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above

* BIT 1
* next bit1 = (q1 and q0) or (not q1 and not q0 and (q2 or n1))
xnext1_q1_n next1_bar q1 next1_stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xnext1_q0_n next1_stack1 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xnext1_q1_bar_n next1_bar q1_bar next1_stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack, 1.5 times wider
xnext1_q0_bar_n next1_stack2 q0_bar next1_stack3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as above
xnext1_q2_n next1_stack3 q2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as above
xnext1_n1_n next1_stack3 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as above
xnext1_q1_p next1_mid q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up to three-high pfet paths
xnext1_q0_p next1_mid q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xnext1_q1_bar_p next1_bar q1_bar next1_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xnext1_q0_bar_p next1_bar q0_bar next1_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xnext1_q2_p next1_pull q2 next1_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xnext1_n1_p next1_bar n1 next1_pull vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xflop1 next1_bar clk q1 vdd vss divider_tspc
xinvert1_p q1_bar q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives four gates
xinvert1_n q1_bar q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above

* BIT 2
* next bit2 = q2 xor (not q1 and not q0)
xnext2_q2_n next2_bar q2 next2_stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xnext2_q1_n next2_stack1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xnext2_q0_n next2_stack1 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xnext2_q2_bar_n next2_bar q2_bar next2_stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack, 1.5 times wider
xnext2_q1_bar_n next2_stack2 q1_bar next2_stack3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as above
xnext2_q0_bar_n next2_stack3 q0_bar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as above
xnext2_q2_p next2_mid q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up to three-high pfet paths
xnext2_q1_p next2_pull q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xnext2_q0_p next2_mid q0 next2_pull vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xnext2_q2_bar_p next2_bar q2_bar next2_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xnext2_q1_bar_p next2_bar q1_bar next2_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xnext2_q0_bar_p next2_bar q0_bar next2_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as above
xflop2 next2_bar clk q2 vdd vss divider_tspc
xinvert2_p q2_bar q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives two gates
xinvert2_n q2_bar q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above

* OUTPUT
* q2 is high from the load to state 4, so it rises once in every period.
xoutput q2 clk fb vdd vss divider_static

* local wire loads
cq0 q0 vss 2f $ runs to all three logic gates
cq1 q1 vss 2f $ runs to all three logic gates
cq2 q2 vss 2.5f $ runs to the logic gates and the output flip-flop
cq0_bar q0_bar vss 2f $ runs to all three logic gates
cq1_bar q1_bar vss 1.5f $ runs to two logic gates
cq2_bar q2_bar vss 1f $ short local wire
cnext0_bar next0_bar vss 1f $ short local wire
cnext1_bar next1_bar vss 1f $ short local wire
cnext2_bar next2_bar vss 1f $ short local wire
.ends divider
