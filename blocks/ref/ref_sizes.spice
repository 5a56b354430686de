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
* refined solve on the 5 nm grid: W(MR1) = 1.260 um, W(MN7) = 1.440 um
* TC search in simulation (box TC over tt/ss/ff/sf/fs x 1.08/1.20/1.32 V against REF_TC's limits, nominal trim),
*   W(MN7) -> worst TC / limit (TC at):
*     1.345 um -> 1.0602 (53.01 ppm/C at tt/1.20)
*     1.365 um -> 0.9154 (45.77 ppm/C at tt/1.20)
*     1.375 um -> 0.8516 (42.58 ppm/C at tt/1.20)
*     1.380 um -> 0.8190 (40.95 ppm/C at tt/1.20)
*     1.385 um -> 0.7979 (79.79 ppm/C at ff/1.08)
*     1.390 um -> 0.8234 (82.34 ppm/C at ff/1.08)
*     1.395 um -> 0.8501 (85.01 ppm/C at ff/1.08)
*     1.400 um -> 0.8763 (87.63 ppm/C at ff/1.08)
*     1.430 um -> 1.0469 (104.69 ppm/C at ff/1.08)
*     1.480 um -> 1.3672 (136.72 ppm/C at ff/1.08)
* as built: K(MR1) = 0.03938 (x0.42 of eq. 5, the refined solve), K(MN7) = 0.1385 (x0.33 of eq. 12, the search)
*   refined model predicts: Vref(27 C) = 0.6239 V, Iref = 490.0 nA, box TC = 55.7 ppm/C
* REF_HAND vref judges eq. 11's Vref (VTH0) against the simulation of these sizes; REF_HAND tc simulates the closed-form sizing (eqs. 5, 12: build/hand/ref_sizes_hand.spice)
* predicted_vref=0.40290 predicted_vref_refined=0.62387 predicted_iref=4.9001e-07 predicted_tc=55.67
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
.param mn7_w=1.385u
.param mn_out_l=10.000u
.param mn5_m=2
.param mn4_m=3
.param mn3_w=7.890u
.param mn6_w=7.890u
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
