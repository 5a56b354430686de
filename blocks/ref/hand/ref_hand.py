#!/usr/bin/env python3
"""Hand analysis of the resistorless reference after Zhang et al., "A Novel Low Line Regulation CMOS Voltage Reference Without BJTs and Resistors" (Section II, Fig. 1; eqs. 3, 5, 11, 12)
re-sized for sg13_lv_nmos / sg13_lv_pmos.

What it does, in order:
  1. extracts the device parameters the equations need (slope factors, VTH(T) -> VTH0 and alpha,
     uCox(T) -> mobility exponent m, the weak-inversion prefactor of eq. 1) from the kit models by
     ngspice runs on the geometries the schematic uses (no parameter is typed in);
  2. sizes the current source: eq. (3) gives V_DS(MR1) from K(MP2)/K(MP1); eq. (5) gives K(MR1)
     for the chosen Iref at the zero-TC Vref, which eq. (11) puts at VTH0;
  3. solves the zero-TC condition (12) for K(MN7) (K(MN5) = 2 K(MN7), K(MN4) = 3 K(MN7), equal current
     density in the saturated devices; K(MN3) = K(MN6) = RATIO_SUB * K(MN7));
  4. predicts Vref(T) from the same equations (the loop equation behind eq. 10, solved at each T) and
     its box TC;
  5. solves the same equations node by node with EKV fits of each device at the W and L it is drawn
     with (the refined model): K(MR1) for Iref = IREF, K(MN7) for the smallest box TC at tt, in rounds
     until the widths settle on the 5 nm grid; then searches W(MN7) in simulation about that width
     for the largest margin to REF_TC's limits over the corners (see SEARCH_CORNERS). These are the
     sizes built: the closed forms of eqs. 5 and 12 do not set K(MR1) and K(MN7) in this kit (see "the
     sizes the equations fix" below);
  6. writes blocks/ref/ref_sizes.spice, the one file the schematic takes its sizes from, with the
     predicted figures as comments, and build/hand/ref_sizes_hand.spice (the closed-form sizing);
     the checker (flow/) simulates both and holds them against the REF_HAND row: eq. 11's Vref against
     the simulation of the sizes built, and the box TC of the closed-form sizing.

Design choices (the only numbers set by hand, each with its reason) are the constants below.
Run:  python3 blocks/ref/hand/ref_hand.py [--check]   (--check: fail if ref_sizes.spice is stale)
"""
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
sys.dont_write_bytecode = True   # no __pycache__ beside the sources: generated files go to the build folder
import kitsim  # noqa: E402

K_B, Q = 1.380649e-23, 1.602176634e-19
KQ = K_B / Q
T0 = 300.15
TEMPS_C = [-40, -10, 27, 60, 95, 125]

# ---- design choices ---------------------------------------------------------------------------
N_RATIO = 8          # K(MP2)/K(MP1): ln 8 puts ~3 UT across MR1, large against MP1/MP2 offset
A_MIRROR = 1         # K(MP8)/K(MP7): output branches carry Iref each; power over speed
IREF = 470e-9        # per-branch current: supply current ~3.5 uA leaves room in SUB_IQ for the bias
RATIO_SUB = 5.697    # K(MN3)/K(MN7): MN3, MN6 near IC 0.3 keep V_DS > 4 UT at 125 C (the hard point of the specification's -40..125 C range)
# geometry classes (lengths fix VTH and its slope through the reverse short-channel effect;
# all output-stack devices share one L so their VTHs cancel in eq. 6)
L_OUT = 10e-6        # MN3..MN7, per instance (PSP bins stop at 10 um)
L_MR1 = 8e-6         # MR1 drawn as 4 series segments of L_MR1
MR1_SEGMENTS = 4
W_P_DIODE, L_P_DIODE = 2e-6, 1e-6   # MP1 (MP2 = N_RATIO of them in parallel), MP3
W_N_LOOP, L_N_LOOP, N_LOOP_SEG = 10e-6, 10e-6, 2   # MN1, MN2, MN8: long stacks, low CLM -> LR
W_N8 = 5.5e-6        # MN8: 4 series segments of L_N_LOOP; rout of MN8 sets how far node d follows VDD
                     # (LR), its V_GS sets d - b, the V_DS of MN1 at 125 C (TC): 5.5 um balances the two
W_P_MIRROR, L_P_MIRROR = 20e-6, 10e-6              # MP5..MP10: low V_ov, the MN8 branch needs it
W_P3 = 16e-6         # MP3 (not in eq. 3): wide, low V_SG, so MN8 keeps its V_DS at ss/-40 C/1.08 V;
                     # the narrow 4-segment MN8 above restores d - b (the V_DS of MN1) at 125 C.
                     # 16 um rather than 20: the trim units on x slowed start-up to 20.3 us (tt/1.32 V);
                     # 16 um takes it to 19.7 us, worst LR 2.7 mV/V, worst box TC 91 ppm/C (full grid)
# Compensation capacitor from d to VSS: the loop MN8-MP5-MP6/MP7-MN1 has three slow poles (PBIAS,
# d, c) and without it the operating point relaxes into a ~25 us oscillation; a cmim of about 3 pF
# makes d the dominant pole. Its bottom plate sat on PBIAS (Miller, across MN8) until PBIAS, which
# follows VDD through the MP5 diode, was found to couple the supply into d: a zero at ~6 Hz set
# PSRR100 to -55 dB at tt. To VSS: -75 dB at tt/27 C/1.20 V, the 10 mV supply step moves Vref by
# 0.2 mV instead of 7.6 mV; smaller capacitors (25, 35 um) rang and started slower.
CC_W = CC_L = 45e-6
# Decoupling capacitor from VREF to VSS, a part of the block: the top level hangs nothing on VREF but
# its pin. With about 1 pF there, Vref settles within 1 % in about 14.6 us after VDD crosses 1.08 V at
# tt/27 C/1.20 V; with the pin alone the same start-up takes about 20.1 us, over REF_TSTART's 20 us
# (20.06 us in the independent bench of the issue "REF_TSTART typ (14.59 us, PASS) holds only with a
# 1 pF capacitor on VREF that the product does not have", 14.56 us with 1 pF). The capacitor damps
# the overshoot of Vref after the start-up kick release. A cmim of 26 x 26 um: 1.0 pF.
CVREF_W = CVREF_L = 26e-6


# ---- the sizes the equations fix, and how -------------------------------------------------------
# The closed forms (eq. 5 for K(MR1) at the zero-TC Vref that eq. 11 puts at VTH0, eq. 12 for K(MN7);
# one VTH for the whole stack, every device saturated) miss three things this kit shows: the
# narrow-width VTH rise of MN4/MN5/MN7 (W ~1.5 um, about +30 mV against MN3/MN6), MN4 and MN5 running
# at V_DS ~ V_ov (V_DS(MN4) = VGS4 - VGS3 ~ 0.12 V, where eq. 7 assumes saturation), and body effect in
# the stack. Built as they are, the closed-form sizes settle at Vref ~ 0.62 V and ~10 uA (MR1's gate
# is Vref: positive feedback on the error), and eq. 11's Vref = VTH0 (~0.40 V) is ~35 % from what the
# circuit does at any sizing near zero TC. So K(MR1) and K(MN7) are set by the same equations solved
# node by node with EKV fits per geometry (the refined model below: eq. 3 as V_SG(MP1) - V_SG(MP2),
# eq. 5 as MR1's triode current at V_DS = that difference, eq. 6 through the stack, each device
# fitted at the W and L it is drawn with and where it runs):
#   K(MR1): the refined model's Iref at 27 C equals IREF (eq. 5's role);
#   K(MN7): the refined model's box TC over -40..125 C is smallest (zero-TC condition 12's role),
#           K(MN5) = 2 K7, K(MN4) = 3 K7, K(MN3) = K(MN6) = RATIO_SUB K7 as in the closed form.
# Widths on the 5 nm grid. The fits depend on the widths, so the solve runs in rounds: fit at the
# widths of the round, solve K(MR1) and K(MN7) together (REFINE_INNER alternations), snap; the next
# round fits at the new widths. It starts from the closed-form sizes and stops when a round gives the
# widths it was fitted at, or one grid step from them (at most REFINE_ROUNDS rounds; not settled by
# then stops the analysis). The sizes built are the last round's output on the grid.
REFINE_ROUNDS = 6
REFINE_INNER = 2
GRID = 5e-9
# The refined model is fitted at tt: it sets K(MN7) for zero TC at tt, where the worst box TC over the
# corners sits at ff/1.32 V and falls as K(MN7) falls while the tt and ss TCs rise (at K(MR1) for
# 470 nA: W(MN7) 1.44 um gives 26 / 39 / 105 ppm/C at tt / ss / ff in the short form's points, 1.38 um
# 31 / 41 / 72). So W(MN7) is then searched in simulation, on the 5 nm grid from the refined value:
# the width with the largest margin to REF_TC's limits: the box TC (-40..125 C, 5 C steps, as REF_TC)
# at every corner and supply of the full form against the pvt limit, and at tt/1.20 V against the
# typical one, the worst of these ratios the smallest (nominal trim code; the circuit of ref.sch as
# xschem netlists it).
# The search is a golden section over whole grid steps within SEARCH_SPAN of the refined width, then
# one step either side of its result; it draws nothing at random, so a run remakes it exactly.
SEARCH_CORNERS = ("tt", "ss", "ff", "sf", "fs")
SEARCH_VDD = (1.08, 1.20, 1.32)
SEARCH_SPAN = 0.12    # +-12 % of the refined W(MN7)
TC_LIMIT_TYP, TC_LIMIT_PVT = 50.0, 100.0   # REF_TC typ (tt/1.20 V) and pvt, ppm/C (the specification's)
# start-up: a current comparator and a kick into the loop node d.
#   MS4 (PMOS, gate PBIAS) copies 1/4 of the mirror current into the NMOS diode MS5; MS3 (gate k, 5 x MS5)
#   sinks 5/4 of the mirror current from node s, against the weak always-on pull-up MS1A/B (two PMOS
#   0.15/10 um in series, gate VSS). While 5/4 of the mirror current is below I(MS1) (the comparator
#   trips at 0.25..0.70 of the final current over the 45 PVT points, so it always lets go), s is
#   high and MS2 (NMOS source follower
#   from VDD, gate s) lifts d, the gate of MN8, which turns the mirror on. It acts from any state: the
#   half-on state (PBIAS at VDD) has no mirror current, so the comparator holds the kick on.
#   The previous scheme (MS2A..C pulling PBIAS low, MS3 with its gate on Vref) let go once Vref was
#   ~0.25 V, at ~1 % of the final current, where the loop gain is near one: from the half-on state
#   Vref took 1..2.6 ms to settle. Kicking d rather than PBIAS: with PBIAS pulled, d (the large
#   capacitor) still had to charge through the core, which crawled at ~15 mV/us.
MS1_W, MS1_L = 0.15e-6, 10e-6
MS2_W, MS2_L = 0.6e-6, 2e-6    # kick: 0.3..1 um / 1..10 um tried, 0.6/2 the fastest worst case
MS3_W, MS3_L = 2.5e-6, 5e-6
MS4_W, MS4_L = 5e-6, 10e-6     # 1/4 of a mirror device
MS5_W, MS5_L = 0.5e-6, 5e-6    # MS3 = 5 x MS5
# clamp of the kick: MS6 (PMOS diode, body VDD) and MS7, MS8 (NMOS diodes) from s to VSS hold s at
# V_SG + 2 V_GS, about one V_GS above the operating d (= V_SG(MP3) + V_GS(MN8)), so the follower MS2
# lifts d close to its operating value and not beyond: without it d overshot and Vref peaked at
# 1.09 V (ff/125 C/1.32 V) and rang; with it the peak is 0.72 V and tt start-up 16.4 us instead of
# 18.5 us (ss/-40 C/1.08 V, where the clamp sits above VDD: 33.8 us instead of 31.0 us).
MS6_W, MS6_L = 4e-6, 1e-6
MS7_W, MS7_L = 1e-6, 10e-6
MS8_W, MS8_L = 0.5e-6, 10e-6
# second kick: MS9, an NMOS follower from VDD into VREF with its gate on s, lifts Vref to ~s - V_GS
# (0.4..0.7 V) at once. MR1's gate is Vref: with Vref at 0 the core starts with MR1 off and, once the
# mirror runs, reads the current as too high (I x R(MR1) above delta U_T ln N) and pulls d down again
# (the undershoot of the d-only kick). With MS9: tt start-up 14.7 us instead of 16.4 us.
MS9_W, MS9_L = 0.3e-6, 2e-6
# third kick: at 1.08 V and -40 C the follower MS2 (gate s <= VDD, V_TH ~0.55 V) cannot lift d to its
# operating value (0.86 V at ss/-40 C/1.08 V): the core crawled the rest (33 us from Vref or d at VDD).
# MS10 (NMOS) and MS11 (weak PMOS pull-up) invert s into sb; MS12A/B (two PMOS 0.15/20 um in series,
# gate sb) source ~0.1 uA into d while the kick is on, up to VDD. Off in operation (s <= 70 mV: MS10
# off, sb at VDD). ss/-40 C/1.08 V: 16.8 us instead of 33 us; worst over the corners 22.4 us.
MS10_W, MS10_L = 0.3e-6, 2e-6
MS11_W, MS11_L = 0.15e-6, 10e-6
MS12_W, MS12_L = 0.15e-6, 20e-6
# Trim of N = K(MP2)/K(MP1) (eq. 3). The kit's global Monte Carlo (mos_tt_stat) moves the long-channel
# NMOS V_TH by ~32 mV (1 sigma; its ss/ff corners move it by ~29 mV) and Vref follows V_TH (eq. 11):
# 5.3 % sigma/mu untrimmed. V_DS(MR1) = delta U_T ln N sets Iref, and Vref with it, as K(MR1) does,
# and the zero-TC balance holds over the trim range (a K(MR1) trim did the same but its segments
# loaded Vref, the start-up's slow node, and its bypass switches put VDD into R(MR1): LR). MP2 is
# MP2_BASE units plus MP2T0..T4 of 1/4, 1/2, 1, 2, 4 units, each joined to x by an NMOS switch MSWk
# (x sits ~0.1 V above ground: an NMOS with its gate on VDD is fully on, its R_on is in series with
# a PMOS diode's high impedance). N = MP2_BASE + code/4: 5..12.75, ln N within -23 %/+23 % of ln 8.
MP2_BASE = 5
TRIM_UNITS = (0.25, 0.5, 1, 2, 4)
TRIM_NOMINAL = 12                  # MP2T2 + MP2T3 = 3 units: N = 8, the untrimmed design
assert MP2_BASE + sum(u for k, u in enumerate(TRIM_UNITS) if TRIM_NOMINAL >> k & 1) == N_RATIO
MSW_W, MSW_L = 0.3e-6, 0.13e-6     # short L: the higher V_TH of a short lv NMOS keeps the off leakage low


def vt(tk):
    return KQ * tk


# ---- 1. extraction ----------------------------------------------------------------------------
def run_per_temp(name, body, corner):
    """Runs a deck whose control loop appends one wrdata block per temperature of TEMPS_C to name.dat;
    returns {T_C: rows of that block}."""
    path = os.path.join(kitsim.BUILD, name + ".dat")
    if os.path.exists(path):
        os.remove(path)     # the deck appends
    kitsim.run(name, body, corner)
    rows = kitsim.read_wrdata(path)
    n = len(rows) // len(TEMPS_C)
    return {t: rows[k * n:(k + 1) * n] for k, t in enumerate(TEMPS_C)}


def sweep(name, dev, w, l, polarity, corner="tt", vsb=0.0, vlin=0.02):
    """Saturation (|V_DS| = 0.6 V) and triode (|V_DS| = vlin, 20 mV) sweeps of one device at TEMPS_C,
    source at 0 and bulk at -vsb (NMOS; +vsb PMOS), so every voltage is source referenced.
    Returns {T_C: (vgs[], id_sat[], id_lin[], id_mid[], id_diode[])} with positive magnitudes
    (id_mid at |V_DS| = V_DS_FIT, id_diode of XM1, gate on drain)."""
    s = -1 if polarity == "p" else 1
    body = f"""
Vg g 0 0
Vm g dd 0
Vb bb 0 {-s * vsb}
XM1 dd g 0 bb {dev} w={w} l={l} ng=1 m=1
XM2 d2 g 0 bb {dev} w={w} l={l} ng=1 m=1
Vd2 d2 0 {s * vlin}
XM3 d3 g 0 bb {dev} w={w} l={l} ng=1 m=1
Vd3 d3 0 {s * 0.6}
XM4 d4 g 0 bb {dev} w={w} l={l} ng=1 m=1
Vd4 d4 0 {s * V_DS_FIT}
.control
set wr_singlescale
set appendwrite
foreach t {' '.join(str(t) for t in TEMPS_C)}
  option temp=$t
  dc vg {s * -0.3} {s * 1.0} {s * 0.002}
  wrdata {name}.dat v(g) i(vd3) i(vd2) i(vd4) i(vm)
end
.endc
"""
    out = {}
    for t, blk in run_per_temp(name, body, corner).items():
        out[t] = ([s * r[1] for r in blk], [abs(r[2]) for r in blk], [abs(r[3]) for r in blk],
                  [abs(r[4]) for r in blk], [abs(r[5]) for r in blk])
    return out


def fit_line(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def device_params(data, w, l):
    """Per temperature: VTH (max-slope extrapolation of sqrt(I) in saturation, eq. 7), uCox in
    saturation (eq. 7) and in triode (eq. 4), slope factor n (steepest ln I), and the eq. (1)
    prefactor written as an effective uCox_w so that I = uCox_w (n-1) K UT^2 exp((Vgs-Vth)/(n UT))."""
    k = w / l
    res = {}
    for t, (vg, isat, ilin, _, _) in data.items():
        ut = vt(t + 273.15)
        sq = [math.sqrt(i) for i in isat]
        slopes = [(sq[i + 1] - sq[i - 1]) / (vg[i + 1] - vg[i - 1]) for i in range(1, len(vg) - 1)]
        j = max((i for i in range(len(slopes)) if 0.1 < vg[i + 1] < 0.8), key=lambda i: slopes[i]) + 1
        # square law over the top of the sqrt(I) curve, where eq. 7 holds best
        sel = [i for i in range(len(vg)) if vg[j] - 0.05 <= vg[i] <= vg[j] + 0.05]
        a, b = fit_line([vg[i] for i in sel], [sq[i] for i in sel])
        vth = -a / b
        ucox_s = 2 * b * b / k
        lg = [math.log(max(i, 1e-30)) for i in isat]
        d = [(lg[i + 1] - lg[i - 1]) / (vg[i + 1] - vg[i - 1]) for i in range(1, len(vg) - 1)]
        m = max((i for i in range(len(d)) if isat[i + 1] > 1e-12), key=lambda i: d[i]) + 1
        n = 1.0 / (ut * d[m - 1])
        ucox_w = isat[m] / ((n - 1) * k * ut * ut * math.exp((vg[m] - vth) / (n * ut)))
        # triode (eq. 4): I = uCox K (Vgs - Vth - Vds/2) Vds, at Vgs = Vth + 0.3 V
        vds = 0.02
        g = min(range(len(vg)), key=lambda i: abs(vg[i] - (vth + 0.3)))
        ucox_t = ilin[g] / (k * (vg[g] - vth - vds / 2) * vds)
        res[t] = dict(vth=vth, ucox_s=ucox_s, ucox_w=ucox_w, ucox_t=ucox_t, n=n)
    temps = sorted(res)
    tk = [t + 273.15 for t in temps]
    vth0, slope = fit_line(tk, [res[t]["vth"] for t in temps])
    # mobility exponent from uCox_s(T) = uCox_s(T0) (T/T0)^-m
    _, mexp = fit_line([math.log(x / T0) for x in tk], [math.log(res[t]["ucox_s"]) for t in temps])
    return dict(per_t=res, vth0=vth0, alpha=-slope, m=-mexp,
                n=sum(res[t]["n"] for t in temps) / len(temps))


def interp_t(p, key, tk):
    """Parameter at absolute temperature tk, linear between extracted points."""
    ts = sorted(p["per_t"])
    tc = tk - 273.15
    if tc <= ts[0]:
        a, b = ts[0], ts[1]
    elif tc >= ts[-1]:
        a, b = ts[-2], ts[-1]
    else:
        a = max(t for t in ts if t <= tc)
        b = min(t for t in ts if t > tc)
    ya, yb = p["per_t"][a][key], p["per_t"][b][key]
    return ya + (yb - ya) * (tc - a) / (b - a)


# ---- 2.-4. the paper's equations ------------------------------------------------------------
def eq3_vds_mr1(delta_p, tk, n_ratio=N_RATIO):
    """Eq. (3): V_DS(MR1) = delta UT ln(K(MP2)/K(MP1))."""
    return delta_p * vt(tk) * math.log(n_ratio)


def eq5_iref(k_r, ucox_t, vref, vth_r, vds):
    """Eq. (5): Iref = K(MR1) uCox (Vref - VTH) delta UT ln(K2/K1), the MR1 of eq. (4) carrying V_DS."""
    return k_r * ucox_t * (vref - vth_r) * vds


def g_ekv(ic):
    """(Vgs - Vth)/(n UT) of a saturated MOS at inversion coefficient ic (EKV interpolation).
    It tends to ln(ic) below ic ~ 0.1 (eq. 1) and to 2 sqrt(ic) above ic ~ 10 (eq. 7); the output
    stack of this kit sits between (ic 0.1..3), so both limits of the paper are carried in one law."""
    r = math.sqrt(ic)
    return 2 * (r if r > 30 else math.log(math.expm1(r)))     # the bracket searches reach ic ~ 1e6


def stack_ic(k7, k_r, u, vds, p_out, p_r, ratio_sub=RATIO_SUB, a=A_MIRROR):
    """Inversion coefficients of MN7, MN5, MN4 (saturated) and MN3, MN6 (subthreshold) for the
    current that eq. (5) gives at MR1 overdrive u and V_DS(MR1) = vds (eq. 3)."""
    i = eq5_iref(k_r, p_r["ucox_t"], p_r["vth"] + u, p_r["vth"], vds)
    ut = vt(p_out["tk"])
    ispec = 2 * p_out["n"] * p_out["ucox_s"] * ut * ut
    k3 = ratio_sub * k7
    return [a * i / (ispec * k7), 2 * a * i / (ispec * 2 * k7), 3 * a * i / (ispec * 3 * k7)], \
           [a * i / (ispec * k3), a * i / (ispec * k3)]


def eq11_g(ics_sat, ics_sub):
    """Eq. (6) in units of n UT: Vref - VTH = n UT (g7 + g5 + g4 - g6 - g3), the CTAT VTH plus the
    PTAT sum that eq. (11) writes as the B and ln(K3 K6) terms."""
    return sum(g_ekv(x) for x in ics_sat) - sum(g_ekv(x) for x in ics_sub)


def params_at(dev, tk):
    d = {k: interp_t(dev, k, tk) for k in ("vth", "ucox_s", "ucox_t", "ucox_w", "n")}
    d["tk"] = tk
    return d


def eq12_residual(k7, k_r, nmos, pmos, ratio_sub=RATIO_SUB, a=A_MIRROR):
    """Zero-TC condition (12): d Vref/dT = n k/q G - alpha = 0 with Vref - VTH = u = alpha T (eq. 11
    at zero TC: Vref = VTH0). The inversion coefficients are ratios (uCox and UT^2 cancel between
    eq. 5 and the specific current), so this holds at every T once it holds at T0.
    Returns n k/q G - alpha in V/K."""
    p_out, p_r = params_at(nmos, T0), params_at(nmos["mr1"], T0)
    u = nmos["vth0"] - p_r["vth"]          # eq. (11) at zero TC: Vref = VTH0
    vds = eq3_vds_mr1(params_at(pmos, T0)["n"], T0)
    sat, sub = stack_ic(k7, k_r, u, vds, p_out, p_r, ratio_sub, a)
    return p_out["n"] * KQ * eq11_g(sat, sub) - nmos["alpha"]


def vref_at(tk, k7, k_r, nmos, pmos, ratio_sub=RATIO_SUB, a=A_MIRROR):
    """Vref at one temperature: eqs. (3), (5), (6) with the device law above, solved for the MR1
    overdrive u (MR1's gate is Vref, so Iref and Vref are found together) by bisection."""
    p_out, p_r = params_at(nmos, tk), params_at(nmos["mr1"], tk)
    vds = eq3_vds_mr1(params_at(pmos, tk)["n"], tk)
    ut = vt(tk)

    def f(u):
        sat, sub = stack_ic(k7, k_r, u, vds, p_out, p_r, ratio_sub, a)
        return p_out["vth"] + p_out["n"] * ut * eq11_g(sat, sub) - (p_r["vth"] + u)

    # the loop has two solutions: the zero-current one near u = 0 (the start-up circuit leaves it)
    # and the operating point; walk down from high overdrive to the first sign change
    hi = 1.2
    lo = hi
    while lo > 1e-3 and f(lo) < 0:
        hi, lo = lo, lo - 0.01
    if f(lo) < 0:
        return float("nan")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if f(mid) > 0:
            lo = mid
        else:
            hi = mid
    return p_r["vth"] + 0.5 * (lo + hi)


# ---- refined model: the same equations, each device by its own kit parameters -------------------
# Eq. (6) sums five V_GS; the closed form above gives them one V_TH and assumes MN4, MN5 saturate.
# Here every device follows the EKV law with forward and reverse currents (so MN4, MN5 at
# V_DS ~ V_ov and MR1 in triode, eq. 4, are in the same law) and with V_TO, n, I_spec extracted
# on its own geometry (narrow MN4/MN5/MN7 against wide MN3/MN6). Eq. (5) becomes the EKV current of
# MR1 at V_GS = Vref, V_DS = eq. (3); eq. (6) is solved node by node (f, h, w, i).
# The law is written source referenced, V_TO, n, I_spec taken at the device's own V_SB: in this kit
# the body effect dV_T/dV_SB is ~0.12 while the subthreshold slope gives n - 1 ~ 0.2, so the
# bulk-referenced EKV (V_P = (V_G - V_TO)/n) put V_GS(MN7) (source at i ~ 0.25 V) ~20 mV high and
# growing with T: that alone turned the as-built 26 ppm/C into several hundred in the model.
# V_SB grid: stack sources sit at h ~ 0.1..0.15 V and i ~ 0.2..0.3 V; linear between points.
VSB_GRID = (0.0, 0.15, 0.3, 0.45)
# V_DS of the saturated fits: the middle of the stack's 0.11 (MN4, MN5) .. 0.40 V (MN7), and above
# 4 U_T at 125 C, where the law's saturated form holds
V_DS_FIT = 0.25
# the wide MN3/MN6 diodes reach V_DS ~ 0.14 V at 125 C: their DIBL is taken between V_DS_FIT and here
V_DS_DIBL = 0.15
# fit currents (per device of the fitted geometry): the stack devices carry Iref per unit of K,
# MN4/MN5 also a reverse component below it; one decade around IREF
I_FIT_N = (IREF / 5, IREF, 3 * IREF)
# MP1 carries Iref, each MP2 finger Iref/N: fit on that span (eq. 3 is their difference; a wider
# span, Iref/12..1.5 Iref, put V_x 0.1..0.5 mV high from -40 to 125 C, ~1 % of Iref in slope)
I_FIT_P = (IREF / N_RATIO, IREF / 2.5, 1.4 * IREF)
# MR1 is fitted in triode (V_DS = 20 mV, about its per-segment V_DS x/4) at gate voltages around
# Vref: it runs at V_P/U_T ~ 14, far above where a saturated fit holds (mobility reduction)
LIN_MR1 = (0.02, (0.55, 0.70))
# MN4, MN5 run at V_DS ~ 0.11..0.15 V, about V_ov (V_DS(MN4) = h, V_DS(MN5) = i - h), V_GS 0.29..0.39 V.
# There the law fitted in saturation is off by a temperature-dependent few % (+3 % at -40 C,
# -5 % at 125 C against the kit at the same terminal voltages). So they are fitted where they run, at
# two V_DS that bracket that range, the current taken linear in V_DS between the two fits (a single
# fit at 0.13 V still left MN4/MN5 +0.5 % at -40 C and -0.5 % at 125 C, worth ~2 mV at Vref)
LIN_MN45 = ((0.11, (0.28, 0.40)), (0.15, (0.28, 0.40)))


def v_at(vg, isat, target):
    """V_GS where the swept I_D reaches target (log-linear between sweep points)."""
    j = next(j for j in range(1, len(isat)) if isat[j] >= target)
    a, b = math.log(isat[j - 1]), math.log(isat[j])
    return vg[j - 1] + (vg[j] - vg[j - 1]) * (math.log(target) - a) / (b - a)


def ekv_params(data, w, l, i_pts, diode=False):
    """EKV V_TO, n and I_spec per temperature, fitted to the kit's I_D(V_GS) at |V_DS| = V_DS_FIT and
    three currents i_pts that bracket the device's operating range, or diode connected (diode=True)
    for devices that run as diodes well above 4 U_T (MN7, MP1, MP2). At the 0.6 V of the closed-form
    sweep the kit's DIBL adds current and the stack's V_GS came out 4..8 mV low (wide MN3/MN6 most);
    a diode-connected sweep leaves saturation where the wide devices run at 125 C (V_GS ~ 0.05 V),
    so MN3/MN6 are fitted at V_DS_FIT, near their own 0.14..0.27 V. n is fitted, not taken from the
    steepest subthreshold slope: at 125 C junction leakage flattens that slope (PMOS n 1.24 -> 1.28
    between 95 and 125 C), which made eq. 3's V_x rise ~4 % too fast. The ratio of the two V_GS
    steps depends on I_spec alone (n cancels), then n from one step, then V_TO."""
    k = w / l
    out = {}
    for t, (vg, _, _, imid, idio) in data.items():
        ut = vt(t + 273.15)
        v = [v_at(vg, idio if diode else imid, i) for i in i_pts]
        vds = v if diode else [V_DS_FIT] * 3
        # the saturated form fits the forward current: the measured one plus the reverse term
        # F((V_P - V_DS)/U_T) of the previous pass. At 125 C the top fit current (3 Iref) brings
        # V_DSsat near V_DS_FIT, so the term is not negligible there and takes ~20 passes to settle
        # (stopping at 6 left V_TO 0.5..0.8 mV off at 125 C: ~10 ppm/C in the model's box TC)
        cur = list(i_pts)
        vto_prev = None
        for _ in range(200):
            r_kit = (v[2] - v[1]) / (v[1] - v[0])

            def gs(is_):
                return [g_ekv(i / (is_ * k)) for i in cur]

            lo, hi = math.log(1e-12), math.log(1e-3)
            for _ in range(80):     # step ratio falls from the square-law to the log value as Is grows
                mid = 0.5 * (lo + hi)
                g = gs(math.exp(mid))
                if (g[2] - g[1]) / (g[1] - g[0]) > r_kit:
                    lo = mid
                else:
                    hi = mid
            ispec = math.exp(0.5 * (lo + hi))
            g = gs(ispec)
            n = (v[2] - v[0]) / (ut * (g[2] - g[0]))
            vto = v[1] - n * ut * g[1]
            cur = [i + ispec * k * ekv_f(((vv - vto) / n - d) / ut) for i, vv, d in zip(i_pts, v, vds)]
            if vto_prev is not None and abs(vto - vto_prev) < 1e-8:
                break
            vto_prev = vto
        out[t] = dict(vto=vto, n=n, ispec=ispec)
    return dict(per_t=out)


def ekv_triode_params(data, sat, w, l, vgs, vds):
    """V_TO and I_spec from the kit's I_D(V_GS) at V_DS = vds (sweep column id_lin) and the two gate voltages
    vgs (n from the saturated fit of the same geometry). The current ratio fixes V_TO, then I_spec."""
    k = w / l
    out = {}
    for t, (vg, _, ilin, _, _) in data.items():
        ut = vt(t + 273.15)
        n = sat["per_t"][t]["n"]
        ii = []
        for v in vgs:
            j = min(range(len(vg)), key=lambda j: abs(vg[j] - v))
            j = max(1, min(j, len(vg) - 2))
            ii.append(ilin[j] + (ilin[j + 1] - ilin[j]) * (v - vg[j]) / (vg[j + 1] - vg[j]))

        def shape(vto, v):
            vp = (v - vto) / n
            return ekv_f(vp / ut) - ekv_f((vp - vds) / ut)

        lo, hi = -0.2, 0.6
        for _ in range(60):     # the ratio I(vgs[1])/I(vgs[0]) grows with V_TO
            mid = 0.5 * (lo + hi)
            if shape(mid, vgs[1]) / shape(mid, vgs[0]) < ii[1] / ii[0]:
                lo = mid
            else:
                hi = mid
        vto = 0.5 * (lo + hi)
        out[t] = dict(vto=vto, n=n, ispec=ii[1] / (k * shape(vto, vgs[1])))
    return dict(per_t=out)


def ekv_dibl(data, sat, w, l, vds):
    """DIBL of a saturated fit made at V_DS_FIT: sigma = -dV_TO/dV_DS such that the law, with its
    reverse term, gives the kit's current at V_DS = vds (sweep column id_lin) at the middle fit
    current. The wide MN3/MN6 diodes run at V_DS 0.27 V (-40 C) .. 0.14 V (125 C): without it their
    current came out 0 .. 2 % high with T, and MN5 (gate w, drain i) turns that into mV at Vref."""
    k = w / l
    for t, (vg, _, ilin, _, _) in data.items():
        ut = vt(t + 273.15)
        p = sat["per_t"][t]
        vgs = v_at(vg, ilin, I_FIT_N[1])
        lo, hi = -0.2, 0.2
        for _ in range(50):     # below V_DS_FIT, V_T rises by sigma per volt: the current falls
            sig = 0.5 * (lo + hi)
            vp = (vgs - p["vto"] + sig * (vds - V_DS_FIT)) / p["n"]
            i = p["ispec"] * k * (ekv_f(vp / ut) - ekv_f((vp - vds) / ut))
            if i < I_FIT_N[1]:
                hi = sig
            else:
                lo = sig
        p["sigma"] = 0.5 * (lo + hi)
    return sat


def ekv_device(name, w, l, lin=None, diode=False, dibl=None):
    """Kit sweeps of one geometry at each V_SB of VSB_GRID, fitted; {vsb: [...], fits: [...]}.
    lin = (V_DS, (V_GS1, V_GS2)): V_TO and I_spec from the current at that V_DS instead (a device that
    is not saturated is fitted where it runs; n stays the saturated fit's). dibl = V_DS: add the DIBL
    slope between V_DS_FIT and that V_DS (ekv_dibl)."""
    fits = []
    for vsb in VSB_GRID:
        vlin = lin[0] if lin else (dibl if dibl else 0.02)
        d = sweep("ekv_%s_vsb%.0f" % (name, vsb * 1e3), "sg13_lv_nmos", "%.3fu" % (w * 1e6),
                  "%gu" % (l * 1e6), "n", vsb=vsb, vlin=vlin)
        p = ekv_params(d, w, l, I_FIT_N, diode)
        if lin:
            p = ekv_triode_params(d, p, w, l, vgs=lin[1], vds=lin[0])
        elif dibl:
            p = ekv_dibl(d, p, w, l, dibl)
        fits.append(p)
    return dict(vsb=VSB_GRID, fits=fits)


def ekv_f(x):
    """EKV interpolation function F(v) = ln^2(1 + e^(v/2)), v in units of U_T."""
    if x > 80:
        return (x / 2.0) ** 2
    return math.log1p(math.exp(x / 2.0)) ** 2


_EKV_CACHE = {}


def ekv_p(dev, vsb, tk):
    """V_TO, n, I_spec of dev at V_SB = vsb and tk: linear in T between the extracted temperatures
    and in V_SB between the VSB_GRID points."""
    key = (id(dev), tk)
    ps = _EKV_CACHE.get(key)
    if ps is None:
        ps = _EKV_CACHE[key] = [{q: interp_t(f, q, tk) if q in f["per_t"][27] else 0.0
                                 for q in ("vto", "n", "ispec", "sigma")} for f in dev["fits"]]
    grid = dev["vsb"]
    j = 0 if vsb <= grid[1] else (len(grid) - 2 if vsb >= grid[-2] else
                                  max(m for m in range(len(grid) - 1) if grid[m] <= vsb))
    fr = (vsb - grid[j]) / (grid[j + 1] - grid[j])
    return {q: ps[j][q] + (ps[j + 1][q] - ps[j][q]) * fr for q in ("vto", "n", "ispec", "sigma")}


def ekv_id(dev, k, vg, vs, vd, tk):
    """Drain current, terminal voltages to VSS (the bulk). Source-referenced EKV: pinch-off
    V_P - V_S = (V_GS - V_TO(V_SB) + sigma (V_DS - V_DS_FIT))/n, the reverse term V_DS below it.
    A device fitted at two V_DS (by_vds) gives the current linear in V_DS between the two fits."""
    if "by_vds" in dev:
        (va, da), (vb, db) = dev["by_vds"]
        ia, ib = ekv_id(da, k, vg, vs, vd, tk), ekv_id(db, k, vg, vs, vd, tk)
        return ia + (ib - ia) * (vd - vs - va) / (vb - va)
    p = ekv_p(dev, vs, tk)
    ut = vt(tk)
    vp = (vg - vs - p["vto"] + p["sigma"] * (vd - vs - V_DS_FIT)) / p["n"]
    return p["ispec"] * k * (ekv_f(vp / ut) - ekv_f((vp - (vd - vs)) / ut))


def ekv_f_inv(f):
    """Inverse of ekv_f (in U_T)."""
    return 2 * math.log(math.expm1(math.sqrt(f)))


def mr1_vds(dev, k_r, vg, i, tk, segs=MR1_SEGMENTS):
    """V_DS of the MR1 chain (segs series segments, K(MR1) = k_r in total, gate vg) carrying i,
    segment by segment from VSS up, each in the EKV law at its own V_SB (the source-referenced law
    does not compose series devices into one, and each segment is fitted at its own V_DS ~ 20 mV).
    The reverse term inverts in closed form: F((V_P - V_DS)/U_T) = F(V_P/U_T) - i/(I_spec K)."""
    ut = vt(tk)
    k = k_r * segs
    vs = 0.0
    for _ in range(segs):
        p = ekv_p(dev, vs, tk)
        vp = (vg - vs - p["vto"]) / p["n"]
        rest = ekv_f(vp / ut) - i / (p["ispec"] * k)
        if rest <= 0:
            return float("inf")     # above the segment's saturation current
        vs += vp - ut * ekv_f_inv(rest)
    return vs


def solve_up(fn, target, lo, hi, it=32):
    """x in [lo, hi] with fn(x) = target, fn increasing."""
    for _ in range(it):
        mid = 0.5 * (lo + hi)
        if fn(mid) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def stack_vref(i, tk, devs, k7, k3, a=A_MIRROR, r=(1.0, 1.0, 1.0)):
    """Eq. (6) node by node for branch current i: MN3 (diode f-h) and MN4 (gate f, drain h) carry A i
    and 3 A i; MN6 (diode w-i), MN5 (gate w, h to i) and MN7 (diode Vref-i) carry A i, 2 A i, A i.
    r: the mirror's own ratios of the f, w and Vref branches (MP8, MP9, MP10) to Iref (mirror_ratios)."""
    nar, wid, lin = devs["narrow"], devs["wide"], devs["narrow_lin"]
    i8, i9, i10 = (a * i * x for x in r)

    def f_of_h(h):      # MN3 diode from h carries the f branch
        return solve_up(lambda f: ekv_id(wid, k3, f, h, f, tk), i8, h, h + 1.2)

    # h: MN4 (gate f(h), source 0, drain h) carries all three branches
    h = solve_up(lambda h: ekv_id(lin, 3 * k7, f_of_h(h), 0.0, h, tk), i8 + i9 + i10, 0.0, 0.6)
    f = f_of_h(h)

    def w_of_i(x):      # MN6 diode from i carries the w branch
        return solve_up(lambda w: ekv_id(wid, k3, w, x, w, tk), i9, x, x + 1.2)

    # node i: MN5 (gate w(i), source h, drain i) carries the w and Vref branches
    x = solve_up(lambda x: ekv_id(lin, 2 * k7, w_of_i(x), h, x, tk), i9 + i10, h, h + 0.8)
    vref = solve_up(lambda v: ekv_id(nar, k7, v, x, v, tk), i10, x, x + 1.2)
    return vref, dict(f=f, h=h, w=w_of_i(x), i=x)


# ---- mirror: MP7 feeds Iref (c -> MN2 -> MP2 -> MR1), MP8..MP10 the stack, all gated by PBIAS -------
VDD_NOM = 1.2        # the REF_HAND spec row's supply
W_N_LOOP_K = W_N_LOOP / (N_LOOP_SEG * L_N_LOOP)    # MN2: N_LOOP_SEG series segments


def mirror_clm(corner="tt"):
    """Kit output characteristic of the mirror PMOS (W_P_MIRROR/L_P_MIRROR): a diode at IREF sets the
    gate, a copy's drain is swept. Returns {T_C: (vsd[], id[])}. Iref leaves MP7 at V_SD = VDD - c
    (~0.45 V at -40 C, 0.68 V at 125 C) while MP8 sits at ~0.85 V: the branches carry 0.3..0.8 % more
    than Iref, a few tenths of a mV at Vref and more through the loop (see vref_ekv)."""
    name = "pmos_mirror"
    body = f"""
Vdd vdd 0 {VDD_NOM}
I1 pb 0 {IREF}
XMA pb pb vdd vdd sg13_lv_pmos w={W_P_MIRROR * 1e6:g}u l={L_P_MIRROR * 1e6:g}u ng=1 m=1
XMB d pb vdd vdd sg13_lv_pmos w={W_P_MIRROR * 1e6:g}u l={L_P_MIRROR * 1e6:g}u ng=1 m=1
Vd d 0 0.6
.control
set wr_singlescale
set appendwrite
foreach t {' '.join(str(t) for t in TEMPS_C)}
  option temp=$t
  dc vd 0.0 1.0 0.01
  wrdata {name}.dat i(vd)
end
.endc
"""
    out = {}
    for t, blk in run_per_temp(name, body, corner).items():
        blk = sorted(blk, key=lambda r: VDD_NOM - r[0])
        out[t] = ([VDD_NOM - r[0] for r in blk], [abs(r[1]) for r in blk])
    return out


def mirror_ratios(mir, tk, vsd_ref, vsd_out):
    """I(V_SD = vsd_out)/I(V_SD = vsd_ref) of the mirror PMOS, linear in V_SD and in T."""
    def at(t):
        vs, ii = mir[t]

        def cur(v):
            j = max(1, min(len(vs) - 1, next((j for j in range(len(vs)) if vs[j] >= v), len(vs) - 1)))
            return ii[j - 1] + (ii[j] - ii[j - 1]) * (v - vs[j - 1]) / (vs[j] - vs[j - 1])
        ref = cur(vsd_ref)
        return [cur(v) / ref for v in vsd_out]

    ts = sorted(mir)
    tc = tk - 273.15
    ta = max([t for t in ts if t <= tc] or [ts[0]])
    tb = min([t for t in ts if t > ta] or [ts[-1]])
    ra, rb = at(ta), at(tb)
    if tb == ta:
        return ra
    return [x + (y - x) * (tc - ta) / (tb - ta) for x, y in zip(ra, rb)]


def node_c(i, tk, devs, pdio):
    """c = V_SG(MP1) + V_GS(MN2) at Iref (MN1/MN2 hold a = b): the mirror reference's drain. Only its
    V_SD enters the ratio, through a CLM of ~1 %/V: the saturated forms are plenty (MN2's body effect,
    source at b ~ 0.4 V, is left out: c comes out ~45 mV low, 0.05 % in the ratios)."""
    p = {q: interp_t(pdio, q, tk) for q in ("vto", "n", "ispec")}
    vsg1 = p["vto"] + p["n"] * vt(tk) * g_ekv(i / (p["ispec"] * W_P_DIODE / L_P_DIODE))
    q = {k: interp_t(devs["loop"], k, tk) for k in ("vto", "n", "ispec")}
    return vsg1 + q["vto"] + q["n"] * vt(tk) * g_ekv(i / (q["ispec"] * W_N_LOOP_K))


def vx_ekv(i, tk, pdio):
    """Eq. (3) in the EKV law: V_SG(MP1) - V_SG(MP2) at the same current, K(MP2) = N K(MP1). In weak
    inversion it is delta U_T ln N; MP1/MP2 run at inversion coefficients near 1, where it is larger."""
    p = {q: interp_t(pdio, q, tk) for q in ("n", "ispec")}
    k1 = W_P_DIODE / L_P_DIODE
    ic = i / (p["ispec"] * k1)
    return p["n"] * vt(tk) * (g_ekv(ic) - g_ekv(ic / N_RATIO))


def iref_ekv(vref, tk, k_r, devs, pdio):
    """Eq. (5) in the EKV law: the current that MR1 (gate Vref, triode) passes at V_DS = V_x(I)."""
    lo, hi = math.log(1e-10), math.log(1e-4)
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        i = math.exp(mid)
        if mr1_vds(devs["mr1"], k_r, vref, i, tk) < vx_ekv(i, tk, pdio):    # MR1 passes more
            lo = mid
        else:
            hi = mid
    return math.exp(0.5 * (lo + hi))


def vref_ekv(tk, k7, k3, k_r, devs, pdio):
    """Vref at one temperature: MR1's gate is Vref, so Iref (eq. 5) and the stack (eq. 6) are solved
    together; the operating point is the upper crossing (the start-up circuit leaves the
    zero-current one). The loop gain d ln(Iref)/dVref x dVref(stack)/d ln(Iref) is ~0.55 here, so
    every mV the stack or MR1 gets wrong comes out ~2.3 mV at Vref: hence the care in the device
    fits above. The mirror ratios depend on the nodes found: one solve with ratio 1, one with the
    ratios at its nodes (they move < 0.1 % between the two)."""
    r = (1.0, 1.0, 1.0)
    for _ in range(2):
        def g(v):
            return stack_vref(iref_ekv(v, tk, k_r, devs, pdio), tk, devs, k7, k3, r=r)[0] - v

        hi = 1.2
        lo = hi
        while lo > 0.2 and g(lo) < 0:
            hi, lo = lo, lo - 0.05
        if g(lo) < 0:
            return float("nan"), float("nan")
        v = solve_up(lambda v: -g(v), 0.0, lo, hi, 24)
        i = iref_ekv(v, tk, k_r, devs, pdio)
        if "mirror" not in devs:
            break
        nodes = stack_vref(i, tk, devs, k7, k3, r=r)[1]
        r = mirror_ratios(devs["mirror"], tk, VDD_NOM - node_c(i, tk, devs, pdio),
                          [VDD_NOM - nodes["f"], VDD_NOM - nodes["w"], VDD_NOM - v])
    return v, i


def box_tc(k7, k3, k_r, devs, pmos):
    vs = [vref_ekv(t + 273.15, k7, k3, k_r, devs, pmos)[0] for t in range(-40, 126, 33)]
    if any(v != v for v in vs):
        return float("inf"), vs
    return (max(vs) - min(vs)) / (sum(vs) / len(vs)) / 165 * 1e6, vs


def bisect(fn, lo, hi, it=100):
    flo = fn(lo)
    for _ in range(it):
        mid = math.sqrt(lo * hi)
        fm = fn(mid)
        if (fm > 0) == (flo > 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return math.sqrt(lo * hi)


def design():
    print("hand analysis: extracting device parameters from the kit (ngspice) ...", flush=True)
    nd = sweep("nmos_out", "sg13_lv_nmos", "10u", "%gu" % (L_OUT * 1e6), "n")
    nmos = device_params(nd, 10e-6, L_OUT)
    rd = sweep("nmos_mr1", "sg13_lv_nmos", "2u", "%gu" % (L_MR1 * 1e6), "n")
    nmos["mr1"] = device_params(rd, 2e-6, L_MR1)
    pd = sweep("pmos_diode", "sg13_lv_pmos", "%gu" % (W_P_DIODE * 1e6), "%gu" % (L_P_DIODE * 1e6), "p")
    pmos = device_params(pd, W_P_DIODE, L_P_DIODE)
    pdio = ekv_params(pd, W_P_DIODE, L_P_DIODE, I_FIT_P, diode=True)

    # eq. (11): at zero TC, Vref = VTH0 of the output-stack NMOS
    vref = nmos["vth0"]
    vds = eq3_vds_mr1(pmos["per_t"][27]["n"], T0)
    p27 = nmos["mr1"]["per_t"][27]
    k_r = IREF / (p27["ucox_t"] * (vref - p27["vth"]) * vds)       # eq. (5) solved for K(MR1)
    k7 = bisect(lambda k: eq12_residual(k, k_r, nmos, pmos), 1e-3, 10.0)  # eq. (12) solved for K(MN7)
    temps = [-40 + 5 * i for i in range(34)]
    vr = [vref_at(t + 273.15, k7, k_r, nmos, pmos) for t in temps]
    good = [v for v in vr if v == v]
    tc = (max(good) - min(good)) / (sum(good) / len(good)) / 165 * 1e6 if len(good) == len(vr) else float("nan")
    v27 = vref_at(T0, k7, k_r, nmos, pmos)
    i27 = eq5_iref(k_r, p27["ucox_t"], v27, p27["vth"], vds)

    # refined model: K(MR1) and K(MN7) solved on the geometries they give (narrow MN4/5/7, wide
    # MN3/6, MR1), in rounds (see REFINE_ROUNDS above). wr is the W of each MR1 segment (K_R =
    # W/(segments L) is the chain's).
    # MN1/MN2 segments are the 10u x 10u geometry of the nmos_out sweep (W_N_LOOP = 10 um = L_OUT)
    assert (W_N_LOOP, L_N_LOOP) == (10e-6, L_OUT)
    # (fitted at V_DS_FIT, not as the diode it is: at 125 C a 10 um wide diode sits below 4 U_T at the
    # low fit current and the diode fit fails; c only needs tens of mV)
    loop = ekv_params(nd, W_N_LOOP, L_N_LOOP, I_FIT_N)
    mirror = mirror_clm()
    kr_s, k7_s = k_r, k7
    rounds = []
    for rnd in range(REFINE_ROUNDS):
        w7, wr = snap_w(k7_s * L_OUT), snap_w(kr_s * L_MR1 * MR1_SEGMENTS)
        devs = refined_devices(w7, wr, loop, mirror)
        # the first round starts from the closed form, 3x off or more: a wide search; then near
        kr_s, k7_s = refine_at(devs, pdio, kr_s, k7_s, 4.0 if rnd == 0 else 1.25)
        rounds.append((w7, wr, kr_s, k7_s))
        print("hand analysis: refined round %d at W(MN7) %.3f um, W(MR1) %.3f um: K(MR1) %.5f, K(MN7) %.4f"
              % (rnd + 1, w7 * 1e6, wr * 1e6, kr_s, k7_s), flush=True)
        # settled: each width the round gives is the one it was fitted at, or one grid step from it
        # (the fits at two neighbouring grid widths can put the optimum across the grid line between
        # them, and the rounds then alternate between the two)
        if abs(snap_w(k7_s * L_OUT) - w7) <= 1.01 * GRID and abs(snap_w(kr_s * L_MR1 * MR1_SEGMENTS) - wr) <= 1.01 * GRID:
            break
    else:
        sys.exit("hand analysis: the refined sizing did not settle in %d rounds: %s" % (REFINE_ROUNDS, rounds))
    # the refined widths on the grid, then W(MN7) searched in simulation (see SEARCH_CORNERS above)
    w7_ref, wr = snap_w(k7_s * L_OUT), snap_w(kr_s * L_MR1 * MR1_SEGMENTS)
    w7, search = tc_search(w7_ref, wr)
    k7_built, k_r_built = w7 / L_OUT, wr / (L_MR1 * MR1_SEGMENTS)
    devs = refined_devices(w7, wr, loop, mirror)
    vb27, ib27 = vref_ekv(T0, k7_built, RATIO_SUB * k7_built, k_r_built, devs, pdio)
    tcb, _ = box_tc(k7_built, RATIO_SUB * k7_built, k_r_built, devs, pdio)
    return dict(nmos=nmos, pmos=pmos, vref_target=vref, vds=vds, k_r=k_r, k7=k7,
                vref27=v27, iref27=i27, tc=tc, curve=list(zip(temps, vr)),
                built_vref27=vb27, built_iref27=ib27, built_tc=tcb, k7_built=k7_built, k_r_built=k_r_built,
                rounds=rounds, w7_refined=w7_ref, search=search)


def ref_netlist():
    """The circuit of ref.sch as the flow netlists it (flow::netlist: xschem, the kit's xschemrc)."""
    cmd = "source [file join flow common.tcl]; flow::require_kit; puts [flow::netlist [file join blocks ref ref.sch]]"
    try:
        p = subprocess.run(["tclsh"], input=cmd, cwd=kitsim.REPO, capture_output=True, text=True,
                           timeout=kitsim.HUNG_AFTER_S)
    except subprocess.TimeoutExpired:
        kitsim.die("netlisting ref.sch hung: stopped after %d s" % kitsim.HUNG_AFTER_S)
    path = p.stdout.strip().splitlines()[-1] if p.stdout.strip() else ""
    if p.returncode != 0 or not os.path.exists(path):
        kitsim.die("netlisting ref.sch failed:\n%s" % (p.stdout + p.stderr)[-2000:])
    return path


def sizes_file(w7, wr, name):
    """A sizes file with the as-built lines and the widths w7 (MN7, MN3/6 in ratio), wr (MR1)."""
    r = {"k7_built": w7 / L_OUT, "k_r_built": wr / (L_MR1 * MR1_SEGMENTS)}
    os.makedirs(kitsim.BUILD, exist_ok=True)
    path = os.path.join(kitsim.BUILD, name)
    with open(path, "w") as f:
        f.write("\n".join(size_lines(r)) + "\n")
    return path


_TC_CACHE = {}


def worst_tc(w7, wr, net):
    """The worst ratio of box TC to its REF_TC limit over SEARCH_CORNERS x SEARCH_VDD at the nominal
    trim code (pvt limit everywhere, typical limit at tt/1.20 V), with the TC and the point it is at."""
    key = (round(w7 / GRID), round(wr / GRID))
    if key in _TC_CACHE:
        return _TC_CACHE[key]
    sizes = sizes_file(w7, wr, "search_%d_%d.spice" % key)
    trims = "\n".join("VTRIM%d trim%d %s 0" % (k, k, "vdd" if (TRIM_NOMINAL >> k) & 1 else "0")
                       for k in range(len(TRIM_UNITS)))
    worst = (-1.0, 0.0, "")
    for c in SEARCH_CORNERS:
        ctl = "".join("alter VDD dc = %.2f\ndc temp -40 125 5\nlet mx = maximum(v(vref))\nlet mn = minimum(v(vref))\n"
                      "let av = mean(v(vref))\necho \"TCPT %.2f $&mx $&mn $&av\"\ndestroy all\n" % (v, v)
                      for v in SEARCH_VDD)
        body = (".lib cornerCAP.lib cap_typ\n.include %s\n.include %s\nVDD vdd 0 DC 1.2\nVSS vss 0 0\n%s\n"
                "XREF vdd vss vref pbias trim0 trim1 trim2 trim3 trim4 ref\n.control\n%s.endc"
                % (sizes, net, trims, ctl))
        out = kitsim.run("search_%d_%d_%s" % (key[0], key[1], c), body, c)
        pts = [l.split() for l in out.splitlines() if l.startswith("TCPT ")]
        if len(pts) != len(SEARCH_VDD):
            kitsim.die("the TC search deck at %s gave %d of %d sweeps" % (c, len(pts), len(SEARCH_VDD)))
        for _, v, mx, mn, av in pts:
            tc = (float(mx) - float(mn)) / float(av) / 165.0 * 1e6
            ratio = tc / TC_LIMIT_PVT
            if c == "tt" and abs(float(v) - 1.20) < 1e-6:
                ratio = max(ratio, tc / TC_LIMIT_TYP)
            if ratio > worst[0]:
                worst = (ratio, tc, "%s/%s" % (c, v))
    _TC_CACHE[key] = worst
    return worst


def tc_search(w7_ref, wr):
    """W(MN7) on the grid with the smallest worst box TC, at W(MR1) = wr, from the refined width:
    golden section over whole grid steps within +-SEARCH_SPAN, then one step either side."""
    net = ref_netlist()
    n0 = round(w7_ref / GRID)
    lo, hi = round(n0 * (1 - SEARCH_SPAN)), round(n0 * (1 + SEARCH_SPAN))
    f = lambda n: worst_tc(n * GRID, wr, net)[0]
    g = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    while b - a > 2:
        m1 = int(round(b - g * (b - a)))
        m2 = int(round(a + g * (b - a)))
        if m1 >= m2:
            m2 = m1 + 1
        if f(m1) <= f(m2):
            b = m2
        else:
            a = m1
    best = min(range(a, b + 1), key=lambda n: (f(n), n))
    while True:
        nb = min((best - 1, best, best + 1), key=lambda n: (f(n), n))
        if nb == best:
            break
        best = nb
    evals = sorted((n * GRID, ) + worst_tc(n * GRID, wr, net) for n in
                   sorted(set(k[0] for k in _TC_CACHE if k[1] == round(wr / GRID))))
    bw = worst_tc(best * GRID, wr, net)
    print("hand analysis: TC search over W(MN7) %.3f..%.3f um: %.3f um, worst box TC %.3f of its limit "
          "(%.1f ppm/C at %s; %d widths)" % (lo * GRID * 1e6, hi * GRID * 1e6, best * GRID * 1e6, bw[0], bw[1],
                                             bw[2], len(evals)), flush=True)
    return best * GRID, evals


def snap_w(w):
    """A width on the kit's 5 nm grid."""
    return round(w / GRID) * GRID


def refined_devices(w7, wr, loop, mirror):
    """The refined model's devices, fitted at the widths drawn: MN4/5/7 (W7, also where MN4/MN5 run,
    near V_ov), MN3/MN6 (RATIO_SUB W7), the MR1 segments (wr, in triode)."""
    w3 = snap_w(RATIO_SUB * w7)
    tag = "%.0f_%.0f" % (w7 * 1e9, wr * 1e9)
    _EKV_CACHE.clear()
    return {"narrow": ekv_device("narrow_" + tag, w7, L_OUT, diode=True),
            "wide": ekv_device("wide_" + tag, w3, L_OUT, dibl=V_DS_DIBL),
            "narrow_lin": {"by_vds": [(lin[0], ekv_device("narrow_lin%.0f_%s" % (lin[0] * 1e3, tag), w7, L_OUT,
                                                          lin=lin)) for lin in LIN_MN45]},
            "mr1": ekv_device("mr1_" + tag, wr, L_MR1, lin=LIN_MR1),
            "mirror": mirror, "loop": loop}


def refine_at(devs, pdio, k_r, k7, span):
    """K(MR1) and K(MN7) on one set of fits, REFINE_INNER times in turn: K(MR1) for the refined
    Iref(27 C) = IREF at the present K(MN7) (secant steps in log K on log Iref, at most 8, to 1e-4),
    then K(MN7) for the smallest refined box TC at that K(MR1) (golden section in log K over
    k7/span..k7*span, 12 evaluations)."""
    def log_i(kr):
        i = vref_ekv(T0, k7, RATIO_SUB * k7, kr, devs, pdio)[1]
        if i != i or i <= 0:
            sys.exit("hand analysis: the refined model finds no operating point at K(MR1) = %.5f, K(MN7) = %.4f"
                     % (kr, k7))
        return math.log(i)
    target = math.log(IREF)
    for _ in range(REFINE_INNER):
        x0, x1 = math.log(k_r), math.log(k_r) + 0.05
        f0, f1 = log_i(math.exp(x0)) - target, log_i(math.exp(x1)) - target
        for _ in range(8):
            if abs(f1) < 1e-4 or f1 == f0:
                break
            x0, x1, f0 = x1, x1 - f1 * (x1 - x0) / (f1 - f0), f1
            f1 = log_i(math.exp(x1)) - target
        k_r = math.exp(x1)
        g = (math.sqrt(5) - 1) / 2
        lo, hi = math.log(k7 / span), math.log(k7 * span)
        m1, m2 = hi - g * (hi - lo), lo + g * (hi - lo)
        t1 = box_tc(math.exp(m1), RATIO_SUB * math.exp(m1), k_r, devs, pdio)[0]
        t2 = box_tc(math.exp(m2), RATIO_SUB * math.exp(m2), k_r, devs, pdio)[0]
        for _ in range(10):
            if t1 < t2:
                hi, m2, t2 = m2, m1, t1
                m1 = hi - g * (hi - lo)
                t1 = box_tc(math.exp(m1), RATIO_SUB * math.exp(m1), k_r, devs, pdio)[0]
            else:
                lo, m1, t1 = m1, m2, t2
                m2 = lo + g * (hi - lo)
                t2 = box_tc(math.exp(m2), RATIO_SUB * math.exp(m2), k_r, devs, pdio)[0]
        k7 = math.exp(0.5 * (lo + hi))
    return k_r, k7


def size_lines(r, as_built=True):
    """Sizes as SPICE parameters: the schematic's instances use these names and nothing else."""
    # as built: the refined solve's widths (on the grid); not as built: the closed-form sizing of
    # eqs. 5 and 12 (REF_HAND tc simulates it)
    k7, k_r = (r["k7_built"], r["k_r_built"]) if as_built else (r["k7"], r["k_r"])
    w7 = snap_w(k7 * L_OUT)
    w3 = snap_w(RATIO_SUB * w7)
    w_r = snap_w(k_r * L_MR1 * MR1_SEGMENTS)
    p = [
        ("mp_mir_w", W_P_MIRROR), ("mp_mir_l", L_P_MIRROR),
        ("mp_dio_w", W_P_DIODE), ("mp_dio_l", L_P_DIODE), ("mp2_m", MP2_BASE),
        ("mp2_t0_w", TRIM_UNITS[0] * W_P_DIODE), ("mp2_t1_w", TRIM_UNITS[1] * W_P_DIODE),
        ("mp2_t2_w", TRIM_UNITS[2] * W_P_DIODE), ("mp2_t3_w", TRIM_UNITS[3] * W_P_DIODE),
        ("mp2_t4_w", TRIM_UNITS[4] * W_P_DIODE), ("mp3_w", W_P3),
        ("mn_loop_w", W_N_LOOP), ("mn_loop_l", L_N_LOOP), ("mn8_w", W_N8),
        ("mr1_w", w_r), ("mr1_l", L_MR1),
        ("msw_w", MSW_W), ("msw_l", MSW_L), ("trim_nominal", TRIM_NOMINAL),
        ("mn7_w", w7), ("mn_out_l", L_OUT), ("mn5_m", 2 * A_MIRROR), ("mn4_m", 3 * A_MIRROR),
        ("mn3_w", w3), ("mn6_w", w3),
        ("ms1_w", MS1_W), ("ms1_l", MS1_L), ("ms2_w", MS2_W), ("ms2_l", MS2_L),
        ("ms3_w", MS3_W), ("ms3_l", MS3_L), ("ms4_w", MS4_W), ("ms4_l", MS4_L),
        ("ms5_w", MS5_W), ("ms5_l", MS5_L), ("ms6_w", MS6_W), ("ms6_l", MS6_L),
        ("ms7_w", MS7_W), ("ms7_l", MS7_L), ("ms8_w", MS8_W), ("ms8_l", MS8_L),
        ("ms9_w", MS9_W), ("ms9_l", MS9_L),
        ("ms10_w", MS10_W), ("ms10_l", MS10_L), ("ms11_w", MS11_W), ("ms11_l", MS11_L),
        ("ms12_w", MS12_W), ("ms12_l", MS12_L), ("cc_w", CC_W), ("cc_l", CC_L),
        ("cvref_w", CVREF_W), ("cvref_l", CVREF_L),
    ]
    out = []
    for k, v in p:
        if isinstance(v, int):
            out.append(".param %s=%d" % (k, v))
        else:
            out.append(".param %s=%.3fu" % (k, round(v * 1e6 / 0.005) * 0.005))  # 5 nm grid
    return out


def report(r):
    nm, pm = r["nmos"], r["pmos"]
    lines = [
        "* Reference sizes, written by blocks/ref/hand/ref_hand.py (hand analysis). Do not edit.",
        "* extracted (tt): NMOS L=%.0fu VTH0=%.4f V alpha=%.3f mV/K n=%.3f m=%.2f; PMOS diode delta=%.3f"
        % (L_OUT * 1e6, nm["vth0"], nm["alpha"] * 1e3, nm["n"], nm["m"], pm["n"]),
        "* MR1 (L=%.0fu) VTH(27C)=%.4f V uCox_t=%.1f uA/V2" % (
            L_MR1 * 1e6, nm["mr1"]["per_t"][27]["vth"], nm["mr1"]["per_t"][27]["ucox_t"] * 1e6),
        "* eq.3  V_DS(MR1) = %.2f mV at 27 C (K(MP2)/K(MP1) = %d)" % (r["vds"] * 1e3, N_RATIO),
        "* eq.11 zero-TC Vref = VTH0 = %.4f V" % r["vref_target"],
        "* eq.5  K(MR1) = %.5f for Iref = %.0f nA" % (r["k_r"], IREF * 1e9),
        "* eq.12 K(MN7) = %.4f, K(MN5) = 2 K7, K(MN4) = 3 K7, K(MN3) = K(MN6) = %.2f K7" % (r["k7"], RATIO_SUB),
        "* closed form predicts: Vref(27 C) = %.4f V, Iref = %.1f nA, box TC -40..125 C = %.1f ppm/C"
        % (r["vref27"], r["iref27"] * 1e9, r["tc"]),
        "* closed-form sizes: W(MR1) = %.3f um x4 (L %.0f um), W(MN7) = %.3f um, W(MN3) = W(MN6) = %.3f um (L %.0f um)"
        % (r["k_r"] * L_MR1 * MR1_SEGMENTS * 1e6, L_MR1 * 1e6, r["k7"] * L_OUT * 1e6,
           RATIO_SUB * r["k7"] * L_OUT * 1e6, L_OUT * 1e6),
        "* refined model (the same equations node by node, EKV fits per geometry): K(MR1) for Iref = %.0f nA,"
        % (IREF * 1e9),
        "*   K(MN7) for the smallest box TC; rounds (fitted at W(MN7), W(MR1) -> K(MR1), K(MN7)):",
    ] + ["*     %.3f um, %.3f um -> %.5f, %.4f" % (w7 * 1e6, wr * 1e6, kr, k7) for w7, wr, kr, k7 in r["rounds"]] + [
        "* refined solve on the 5 nm grid: W(MR1) = %.3f um, W(MN7) = %.3f um" % (
            r["k_r_built"] * L_MR1 * MR1_SEGMENTS * 1e6, r["w7_refined"] * 1e6),
        "* TC search in simulation (box TC over %s x %s V against REF_TC's limits, nominal trim),"
        % ("/".join(SEARCH_CORNERS), "/".join("%.2f" % v for v in SEARCH_VDD)),
        "*   W(MN7) -> worst TC / limit (TC at):",
    ] + ["*     %.3f um -> %.4f (%.2f ppm/C at %s)" % (w * 1e6, q, tc, at) for w, q, tc, at in r["search"]] + [
        "* as built: K(MR1) = %.5f (x%.2f of eq. 5, the refined solve), K(MN7) = %.4f (x%.2f of eq. 12, the search)"
        % (r["k_r_built"], r["k_r_built"] / r["k_r"], r["k7_built"], r["k7_built"] / r["k7"]),
        "*   refined model predicts: Vref(27 C) = %.4f V, Iref = %.1f nA, box TC = %.1f ppm/C" % (
            r["built_vref27"], r["built_iref27"] * 1e9, r["built_tc"]),
        "* REF_HAND vref judges eq. 11's Vref (VTH0) against the simulation of these sizes; REF_HAND tc"
        " simulates the closed-form sizing (eqs. 5, 12: build/hand/ref_sizes_hand.spice)",
        "* predicted_vref=%.5f predicted_vref_refined=%.5f predicted_iref=%.4e predicted_tc=%.2f" % (
            r["vref_target"], r["built_vref27"], r["built_iref27"], r["built_tc"]),
    ]
    return lines + size_lines(r)


def write_hand_sizes(r):
    """The closed-form zero-TC sizing (eqs. 5, 12), for REF_HAND's second test (does it reach the TC?)."""
    hand = os.path.join(kitsim.BUILD, "ref_sizes_hand.spice")
    with open(hand, "w") as f:
        f.write("* closed-form sizes of eqs. 5 and 12 (not as built): REF_HAND tc simulates these\n"
                + "\n".join(size_lines(r, as_built=False)) + "\n")
    print("hand analysis: wrote", os.path.relpath(hand, kitsim.REPO))


def compare(computed, path):
    """ref_sizes.spice (or a copy at path) against the text the analysis computed: 0 when equal, else
    the first line that differs (a size not the analysis' output, or a stale file)."""
    old = open(path).read() if os.path.exists(path) else ""
    if old == computed:
        return ""
    a, b = old.splitlines(), computed.splitlines()
    for k in range(max(len(a), len(b))):
        x = a[k] if k < len(a) else "(no line)"
        y = b[k] if k < len(b) else "(no line)"
        if x != y:
            return "line %d is '%s', the analysis writes '%s'" % (k + 1, x, y)
    return "the files differ"


def main():
    # --compare COMPUTED FILE: FILE against an earlier run's computed text (no analysis is run)
    if "--compare" in sys.argv:
        k = sys.argv.index("--compare")
        if len(sys.argv) < k + 3 or not os.path.exists(sys.argv[k + 1]):
            print("hand analysis: --compare needs COMPUTED FILE (the computed text of a run, the file to hold against it)")
            sys.exit(2)
        why = compare(open(sys.argv[k + 1]).read(), sys.argv[k + 2])
        if why:
            sys.exit("hand analysis: %s is stale or not the analysis' output: %s" % (sys.argv[k + 2], why))
        print("hand analysis: %s is the analysis' output" % sys.argv[k + 2])
        return
    kitsim.kit_root()   # a wrong kit stops here, before any run
    r = design()
    text = "\n".join(report(r)) + "\n"
    print(text, end="")
    out = os.path.join(kitsim.REPO, "blocks", "ref", "ref_sizes.spice")
    write_hand_sizes(r)
    # the computed text, for the checks that hold copies against it (tests/shared_cases)
    os.makedirs(kitsim.BUILD, exist_ok=True)
    with open(os.path.join(kitsim.BUILD, "ref_sizes_computed.spice"), "w") as f:
        f.write(text)
    if "--check" in sys.argv:
        why = compare(text, out)
        if why:
            sys.exit("hand analysis: %s is stale; run make hand and commit it (%s)" % (out, why))
        print("hand analysis: ref_sizes.spice is up to date")
    else:
        with open(out, "w") as f:
            f.write(text)
        print("hand analysis: wrote", os.path.relpath(out, kitsim.REPO))


if __name__ == "__main__":
    main()
