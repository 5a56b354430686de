* Top-level bench of the fuse read path: top.sch (reference, bias, fuse sense, fuse mux, shadow latch)
* with the fuses and the digital sequencer as bench elements. Placeholders (@...@) are filled by
* top_benches.tcl. Ideal sources, bridges and behavioural level shifters live here only.
@LIB@
@RESLIB@
.lib cornerCAP.lib cap_typ
@INCLUDES@
.param vsup=@VDD@
.temp @TEMP@
* supply: 0 -> VDD in @TRAMP@ from the all-zero state (every node starts at 0 V with VDD)
VDD vdd 0 PWL(0 0 @TRAMP@ {vsup})
VSS vss 0 0
XTOP vdd vss f7 f6 f5 f4 f3 f2 f1 f0 en sen stb trip1 trip0 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 clr out q7 q6 q5 q4 q3 q2 q1 q0 vref trim0 trim1 trim2 trim3 trim4 top
* the reference's trim register, at the nominal code of ref_sizes.spice (each bit follows VDD or ground)
@TRIM@
* the written fuses (pad F<i> to VSS) and the pad/wiring capacitance of each fuse node
@FUSES@
* Q7..Q0 drive the read-out logic of the chip
CQ7 q7 vss 10f
CQ6 q6 vss 10f
CQ5 q5 vss 10f
CQ4 q4 vss 10f
CQ3 q3 vss 10f
CQ2 q2 vss 10f
CQ1 q1 vss 10f
CQ0 q0 vss 10f
* ---- digital side: fuse_read_dig (fuse_read_seq + one-hot select decode + latch clear), Verilator/d_cosim
* clock, chip reset and the supply supervisor's power-good, as 0/1 V bench sources
@STIM@
AIN [clk_a rst_a pg_a] [clk_d rst_d pg_d] adc_1v
.model adc_1v adc_bridge(in_low=0.5 in_high=0.5)
* comparator output to the sequencer's comp_out, threshold at VDD/2
ACMP [out] [comp_d] adc_vdd
.model adc_vdd adc_bridge(in_low={vsup/2} in_high={vsup/2})
ADIG [clk_d rst_d pg_d comp_d]
+ [refen_d biasen_d tr1_d tr0_d sen_d stb_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+  l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d clr_d m7_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d many_d done_d] null dig
.model dig d_cosim simulation="@SO@"
* digital outputs to 0/1 V nodes; the ones that drive the analog top are scaled to VDD below
ADAC [refen_d biasen_d tr1_d tr0_d sen_d stb_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+  l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d clr_d m7_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d many_d done_d]
+ [refen_u en_u tr1_u tr0_u sen_u stb_u s7_u s6_u s5_u s4_u s3_u s2_u s1_u s0_u
+  l7_u l6_u l5_u l4_u l3_u l2_u l1_u l0_u clr_u m7 m6 m5 m4 m3 m2 m1 m0 many done] dac_1v
.model dac_1v dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n)
* level shift to the (ramping) supply: a logic 1 is VDD, so CLR follows VDD up during the ramp
BEN en 0 V=v(vdd)*v(en_u)
BSEN sen 0 V=v(vdd)*v(sen_u)
BSTB stb 0 V=v(vdd)*v(stb_u)
BT1 trip1 0 V=v(vdd)*v(tr1_u)
BT0 trip0 0 V=v(vdd)*v(tr0_u)
BS7 sel7 0 V=v(vdd)*v(s7_u)
BS6 sel6 0 V=v(vdd)*v(s6_u)
BS5 sel5 0 V=v(vdd)*v(s5_u)
BS4 sel4 0 V=v(vdd)*v(s4_u)
BS3 sel3 0 V=v(vdd)*v(s3_u)
BS2 sel2 0 V=v(vdd)*v(s2_u)
BS1 sel1 0 V=v(vdd)*v(s1_u)
BS0 sel0 0 V=v(vdd)*v(s0_u)
BL7 ld7 0 V=v(vdd)*v(l7_u)
BL6 ld6 0 V=v(vdd)*v(l6_u)
BL5 ld5 0 V=v(vdd)*v(l5_u)
BL4 ld4 0 V=v(vdd)*v(l4_u)
BL3 ld3 0 V=v(vdd)*v(l3_u)
BL2 ld2 0 V=v(vdd)*v(l2_u)
BL1 ld1 0 V=v(vdd)*v(l1_u)
BL0 ld0 0 V=v(vdd)*v(l0_u)
BCLR clr 0 V=v(vdd)*v(clr_u)
