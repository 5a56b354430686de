* Top-level bench of the fuse read path: top.sch (reference, bias, fuse sense, fuse mux, shadow latch)
* with the fuses and the digital sequencer as bench elements. Placeholders (@...@) are filled by
* top_benches.tcl. Bench elements standing in for chip parts: the supply VDD and the fuses; the trim
* register (ties); the clock, chip reset and supply supervisor (power-good) as 0/1 V sources; the sequencer
* (Verilator model through d_cosim, with its ideal bridges) and its output gates (kit standard cells on
* the bench supply VDRV). The 0 V sources VM_* that top_benches.tcl puts into each block's VDD pin
* (in its copy of the top netlist) are ammeters.
@LIB@
@RESLIB@
.lib cornerCAP.lib cap_typ
@INCLUDES@
.include @STDCELL@
.param vsup=@VDD@
.temp @TEMP@
* supply: 0 -> VDD in 1 us from the all-zero state (every node starts at 0 V with VDD); in the second
* phase of the two-phase transient (top_benches.tcl) VDD has ramped long before and is DC
VDD vdd 0 @VSUP@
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
* digital outputs that stay in the bench (flags, done; the reference enable is unused): 0/1 V nodes
ADACM [refen_d m7_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d many_d done_d]
+ [refen_u m7 m6 m5 m4 m3 m2 m1 m0 many done] dac_1v
.model dac_1v dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n)
* the sequencer's outputs that drive the macro, at VDD levels (the inputs of its output gates below)
ADACI [biasen_d sen_d stb_d tr1_d tr0_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+  l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d clr_d]
+ [en_g sen_g stb_g trip1_g trip0_g sel7_g sel6_g sel5_g sel4_g sel3_g sel2_g sel1_g sel0_g
+  ld7_g ld6_g ld5_g ld4_g ld3_g ld2_g ld1_g ld0_g clr_g] dac_vdd
.model dac_vdd dac_bridge(out_low=0 out_high={vsup} out_undef={vsup/2} t_rise=0.2n t_fall=0.2n)
* The sequencer's output gates, standing in for the chip's synthesized sequencer: one kit standard cell
* sg13g2_buf_1 per macro input (instantiated from the kit's library), on their own supply VDRV (the
* sequencer's supply, ramped with VDD; its draw is reported beside RD_EPB, never in it). They drive the
* macro's input pins with the standard cell's own edges at the load of the macro's input buffer.
VDRV vdrv 0 @VSUP@
@DRIVERS@
