* Test bench around the 8-bit shadow latch: ideal supply and PWL stimuli live here only.
* Placeholders (@...@) are filled by latch_benches.tcl.
@LIB@
.include @NETLIST@
.param vsup=@VDD@
.temp @TEMP@
.options method=gear
VDD vdd 0 @VDDSRC@
VSS vss 0 0
XL vdd vss d ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 clr q7 q6 q5 q4 q3 q2 q1 q0 latch
* each output drives a few gate loads of the read-out logic
CQ0 q0 vss 10f
CQ1 q1 vss 10f
CQ2 q2 vss 10f
CQ3 q3 vss 10f
CQ4 q4 vss 10f
CQ5 q5 vss 10f
CQ6 q6 vss 10f
CQ7 q7 vss 10f
@SOURCES@
