* Reference sizes, written by blocks/ref/hand/ref_hand.py (hand analysis). Do not edit.
* extracted (tt): NMOS L=10u VTH0=0.4029 V alpha=0.789 mV/K n=1.202 m=2.02; PMOS diode delta=1.221
* MR1 (L=8u) VTH(27C)=0.1986 V uCox_t=374.6 uA/V2
* eq.3  V_DS(MR1) = 64.91 mV at 27 C (K(MP2)/K(MP1) = 8)
* eq.11 zero-TC Vref = VTH0 = 0.4029 V
* eq.5  K(MR1) = 0.09461 for Iref = 470 nA
* eq.12 K(MN7) = 0.4202, K(MN5) = 2 K7, K(MN4) = 3 K7, K(MN3) = K(MN6) = 5.70 K7
* closed form predicts: Vref(27 C) = 0.4068 V, Iref = 478.9 nA, box TC -40..125 C = 588.9 ppm/C
* closed-form sizes: W(MR1) = 3.027 um x4 (L 8 um), W(MN7) = 4.202 um, W(MN3) = W(MN6) = 23.941 um (L 10 um)
* refined model (the same equations node by node, EKV fits per geometry): K(MR1) for Iref = 470 nA,
*   K(MN7) for the smallest box TC; rounds (fitted at W(MN7), W(MR1) -> K(MR1), K(MN7)):
*     4.200 um, 3.025 um -> 0.04508, 0.1533
*     1.535 um, 1.440 um -> 0.03927, 0.1426
*     1.425 um, 1.255 um -> 0.03929, 0.1436
*     1.435 um, 1.255 um -> 0.03934, 0.1439
* as built (the refined solve on the 5 nm grid): K(MR1) = 0.03938 (x0.42 of eq. 5), K(MN7) = 0.1440 (x0.34 of eq. 12)
*   refined model predicts: Vref(27 C) = 0.6123 V, Iref = 470.5 nA, box TC = 38.8 ppm/C
* REF_HAND vref judges eq. 11's Vref (VTH0) against the simulation of these sizes; REF_HAND tc simulates the closed-form sizing (eqs. 5, 12: build/hand/ref_sizes_hand.spice)
* predicted_vref=0.40290 predicted_vref_refined=0.61227 predicted_iref=4.7050e-07 predicted_tc=38.77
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
.param mr1_w=1.260u
.param mr1_l=8.000u
.param msw_w=0.300u
.param msw_l=0.130u
.param trim_nominal=12
.param mn7_w=1.440u
.param mn_out_l=10.000u
.param mn5_m=2
.param mn4_m=3
.param mn3_w=8.205u
.param mn6_w=8.205u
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
