* Reference sizes, written by blocks/ref/hand/ref_hand.py (hand analysis). Do not edit.
* extracted (tt): NMOS L=10u VTH0=0.4029 V alpha=0.789 mV/K n=1.202 m=2.02; PMOS diode delta=1.221
* MR1 (L=8u) VTH(27C)=0.1986 V uCox_t=374.6 uA/V2
* eq.3  V_DS(MR1) = 64.91 mV at 27 C (K(MP2)/K(MP1) = 8)
* eq.11 zero-TC Vref = VTH0 = 0.4029 V
* eq.5  K(MR1) = 0.09461 for Iref = 470 nA
* eq.12 K(MN7) = 0.4202, K(MN5) = 2 K7, K(MN4) = 3 K7, K(MN3) = K(MN6) = 5.70 K7
* closed form predicts: Vref(27 C) = 0.4068 V, Iref = 478.9 nA, box TC -40..125 C = 588.9 ppm/C
* closed-form sizes: W(MR1) = 3.027 um x4 (L 8 um), W(MN7) = 4.202 um, W(MN3) = W(MN6) = 23.941 um (L 10 um)
* refined model (EKV forward/reverse, parameters per geometry; eqs. 3, 5, 6 node by node):
*   as built: Vref(27 C) = 0.6296 V, Iref = 541.4 nA, box TC = 37.3 ppm/C
*   zero-TC K(MN7) at the as-built K(MR1) = 0.1511 (model TC 31.8 ppm/C); as built K(MN7) = 0.1491
*   at that K(MN7) (build/hand/ref_sizes_hand.spice): Vref(27 C) = 0.6247 V, Iref = 532.4 nA
* as built (simulation-refined, see ref_hand.py): K(MR1) = 0.04200 (x0.44 of closed form), K(MN7) = 0.1491 (x0.35)
* predicted_vref=0.62963 predicted_iref=5.4141e-07 predicted_tc=37.29
.param mp_mir_w=20.000u
.param mp_mir_l=10.000u
.param mp_dio_w=2.000u
.param mp_dio_l=1.000u
.param mp2_m=5
.param mp2_t0_w=0.500u
.param mp2_t1_w=1.000u
.param mp2_t2_w=2.000u
.param mp2_t3_w=4.000u
.param mp2_t4_w=8.000u
.param mp3_w=16.000u
.param mn_loop_w=10.000u
.param mn_loop_l=10.000u
.param mn8_w=5.500u
.param mr1_w=1.345u
.param mr1_l=8.000u
.param msw_w=0.300u
.param msw_l=0.130u
.param trim_nominal=12
.param mn7_w=1.490u
.param mn_out_l=10.000u
.param mn5_m=2
.param mn4_m=3
.param mn3_w=8.495u
.param mn6_w=8.495u
.param ms1_w=0.150u
.param ms1_l=10.000u
.param ms2_w=0.600u
.param ms2_l=2.000u
.param ms3_w=2.500u
.param ms3_l=5.000u
.param ms4_w=5.000u
.param ms4_l=10.000u
.param ms5_w=0.500u
.param ms5_l=5.000u
.param ms6_w=4.000u
.param ms6_l=1.000u
.param ms7_w=1.000u
.param ms7_l=10.000u
.param ms8_w=0.500u
.param ms8_l=10.000u
.param ms9_w=0.300u
.param ms9_l=2.000u
.param ms10_w=0.300u
.param ms10_l=2.000u
.param ms11_w=0.150u
.param ms11_l=10.000u
.param ms12_w=0.150u
.param ms12_l=20.000u
.param cc_w=45.000u
.param cc_l=45.000u
.param cvref_w=26.000u
.param cvref_l=26.000u
