#!/usr/bin/env python3
"""Hand analysis of the resistorless reference (seed 000, Zhang et al., Fig. 1, eqs. 3, 5, 11, 12)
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
  5. writes blocks/ref/ref_sizes.spice, the one file the schematic takes its sizes from, with the
     hand-predicted figures as comments; the checker (flow/) simulates the same sizes and prints the
     two side by side (REF_HAND).

Design choices (the only numbers set by hand, each with its reason) are the constants below.
Run:  python3 blocks/ref/hand/ref_hand.py [--check]   (--check: fail if ref_sizes.spice is stale)
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import kitsim  # noqa: E402

K_B, Q = 1.380649e-23, 1.602176634e-19
KQ = K_B / Q
T0 = 300.15
TEMPS_C = [-40, -10, 27, 60, 95, 125]

# ---- design choices ---------------------------------------------------------------------------
N_RATIO = 8          # K(MP2)/K(MP1): ln 8 puts ~3 UT across MR1, large against MP1/MP2 offset
A_MIRROR = 1         # K(MP8)/K(MP7): output branches carry Iref each; power over speed
IREF = 470e-9        # per-branch current: supply current ~3.5 uA leaves room in SUB_IQ for the bias
RATIO_SUB = 5.697    # K(MN3)/K(MN7): MN3, MN6 near IC 0.3 keep V_DS > 4 UT at 125 C (brief: hard point)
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
W_P3 = 20e-6         # MP3 (not in eq. 3): wide, low V_SG, so MN8 keeps its V_DS at ss/-40 C/1.08 V;
                     # the narrow 4-segment MN8 above restores d - b (the V_DS of MN1) at 125 C
# Miller capacitor across MN8 (gate d to drain PBIAS): the loop MN8-MP5-MP6/MP7-MN1 has three slow
# poles (PBIAS, d, c) and without it the operating point relaxes into a ~25 us oscillation; a cmim
# of about 3 pF makes d the dominant pole (simulated step response settles without ringing; 2 pF
# rang longer and took start-up past 20 us at tt)
CC_W = CC_L = 45e-6


# ---- as-built sizes ---------------------------------------------------------------------------
# The closed-form model above (eqs. 1/7 joined by the EKV law, one VTH for the whole stack) misses
# three things this kit shows: the narrow-width VTH rise of MN4/MN5/MN7 (W ~1.5 um, about +30 mV
# against MN3/MN6), MN4 and MN5 running at V_DS ~ V_ov (V_DS(MN4) = VGS4 - VGS3 ~ 0.12 V, where
# eq. 7 assumes saturation), and body effect in the stack. Simulated as they are, the hand sizes
# settle at Vref ~ 0.62 V and ~10 uA (MR1's gate is Vref: positive feedback on the error).
# The as-built values were then refined in ngspice by a fixed-seed local search (worst box TC over
# the 5 corners x 1.08/1.20/1.32 V, LR at tt, supply current), keeping every structural choice
# above. REF_HAND prints the hand prediction beside the simulation of these sizes.
AS_BUILT_K_R = 1.344 / (4 * 8.0)   # K(MR1) total: 4 segments of W 1.344 um, L 8 um

AS_BUILT_K7 = 1.491 / 10.0         # K(MN7): W 1.491 um, L 10 um
# start-up: MS1A/B a weak always-on pull-up (~0.1 uA), MS2 pulls PBIAS low while Vref is near zero,
# MS3 (gate Vref) turns the pull-up off once the core runs
MS1_W, MS1_L = 0.15e-6, 10e-6
MS2_W, MS2_L = 0.15e-6, 10e-6  # MS2A..C, 3 series segments: a stronger kick overshoots and the loop takes longer to
                                # recover; its off-state leakage into PBIAS at ff/125 C moved Iref with VDD
MS3_W, MS3_L = 2e-6, 1e-6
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
def sweep(name, dev, w, l, polarity, corner="tt"):
    """Saturation (|V_DS| = 0.6 V) and triode (|V_DS| = 20 mV) sweeps of one device at TEMPS_C.
    Returns {T_C: (vgs[], id_sat[], id_lin[])} with positive magnitudes."""
    s = -1 if polarity == "p" else 1
    body = f"""
Vg g 0 0
Vm g dd 0
XM1 dd g 0 0 {dev} w={w} l={l} ng=1 m=1
XM2 d2 g 0 0 {dev} w={w} l={l} ng=1 m=1
Vd2 d2 0 {s * 0.02}
XM3 d3 g 0 0 {dev} w={w} l={l} ng=1 m=1
Vd3 d3 0 {s * 0.6}
.control
set wr_singlescale
set appendwrite
foreach t {' '.join(str(t) for t in TEMPS_C)}
  option temp=$t
  dc vg {s * -0.3} {s * 1.0} {s * 0.002}
  wrdata {name}.dat v(g) i(vd3) i(vd2)
end
.endc
"""
    path = os.path.join(kitsim.BUILD, name + ".dat")
    if os.path.exists(path):
        os.remove(path)
    kitsim.run(name, body, corner)
    rows = kitsim.read_wrdata(path)
    n = len(rows) // len(TEMPS_C)
    out = {}
    for k, t in enumerate(TEMPS_C):
        blk = rows[k * n:(k + 1) * n]
        out[t] = ([s * r[1] for r in blk], [abs(r[2]) for r in blk], [abs(r[3]) for r in blk])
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
    for t, (vg, isat, ilin) in data.items():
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
    return 2 * math.log(math.expm1(math.sqrt(ic)))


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
# MR1 at V_GS = Vref, V_DS = eq. (3); eq. (6) is solved node by node (f, h, w, i), body referenced.
def ekv_params(data, p, w, l, i_lo=30e-9, i_hi=1.5e-6):
    """EKV V_TO and I_spec per temperature, fitted to the kit's saturated I_D(V_GS) at two currents that
    bracket this design's operating range (inversion coefficients ~0.1..3), with n from the
    subthreshold slope: g(I1/(Is K)) - g(I2/(Is K)) = (V1 - V2)/(n U_T) fixes Is, then V_TO."""
    k = w / l
    out = {}
    for t, (vg, isat, _) in data.items():
        ut = vt(t + 273.15)
        n = p["per_t"][t]["n"]

        def v_at(target):
            j = next(j for j in range(1, len(isat)) if isat[j] >= target)
            a, b = math.log(isat[j - 1]), math.log(isat[j])
            return vg[j - 1] + (vg[j] - vg[j - 1]) * (math.log(target) - a) / (b - a)

        dv = (v_at(i_hi) - v_at(i_lo)) / (n * ut)
        lo, hi = math.log(1e-12), math.log(1e-3)
        for _ in range(80):     # g(i_hi/(Is K)) - g(i_lo/(Is K)) falls as Is grows
            mid = 0.5 * (lo + hi)
            is_ = math.exp(mid)
            if g_ekv(i_hi / (is_ * k)) - g_ekv(i_lo / (is_ * k)) > dv:
                lo = mid
            else:
                hi = mid
        ispec = math.exp(0.5 * (lo + hi))
        vto = v_at(i_hi) - n * ut * g_ekv(i_hi / (ispec * k))
        out[t] = dict(vto=vto, n=n, ispec=ispec)
    return dict(per_t=out)


def ekv_f(x):
    """EKV interpolation function F(v) = ln^2(1 + e^(v/2)), v in units of U_T."""
    if x > 80:
        return (x / 2.0) ** 2
    return math.log1p(math.exp(x / 2.0)) ** 2


_EKV_CACHE = {}


def ekv_id(dev, k, vg, vs, vd, tk):
    """Drain current, all terminal voltages to the bulk (VSS)."""
    key = (id(dev), tk)
    p = _EKV_CACHE.get(key)
    if p is None:
        p = _EKV_CACHE[key] = {q: interp_t(dev, q, tk) for q in ("vto", "n", "ispec")}
    ut = vt(tk)
    vp = (vg - p["vto"]) / p["n"]
    return p["ispec"] * k * (ekv_f((vp - vs) / ut) - ekv_f((vp - vd) / ut))


def solve_up(fn, target, lo, hi, it=32):
    """x in [lo, hi] with fn(x) = target, fn increasing."""
    for _ in range(it):
        mid = 0.5 * (lo + hi)
        if fn(mid) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def stack_vref(i, tk, devs, k7, k3, a=A_MIRROR):
    """Eq. (6) node by node for branch current i: MN3 (diode f-h) and MN4 (gate f, drain h) carry A i
    and 3 A i; MN6 (diode w-i), MN5 (gate w, h to i) and MN7 (diode Vref-i) carry A i, 2 A i, A i."""
    nar, wid = devs["narrow"], devs["wide"]

    def f_of_h(h):      # MN3 diode from h carries A i
        return solve_up(lambda f: ekv_id(wid, k3, f, h, f, tk), a * i, h, h + 1.2)

    # h: MN4 (gate f(h), source 0, drain h) must carry 3 A i
    h = solve_up(lambda h: ekv_id(nar, 3 * k7, f_of_h(h), 0.0, h, tk), 3 * a * i, 0.0, 0.6)
    f = f_of_h(h)

    def w_of_i(x):      # MN6 diode from i carries A i
        return solve_up(lambda w: ekv_id(wid, k3, w, x, w, tk), a * i, x, x + 1.2)

    # node i: MN5 (gate w(i), source h, drain i) must carry 2 A i
    x = solve_up(lambda x: ekv_id(nar, 2 * k7, w_of_i(x), h, x, tk), 2 * a * i, h, h + 0.8)
    vref = solve_up(lambda v: ekv_id(nar, k7, v, x, v, tk), a * i, x, x + 1.2)
    return vref, dict(f=f, h=h, w=w_of_i(x), i=x)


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
        if ekv_id(devs["mr1"], k_r, vref, 0.0, vx_ekv(i, tk, pdio), tk) > i:
            lo = mid
        else:
            hi = mid
    return math.exp(0.5 * (lo + hi))


def vref_ekv(tk, k7, k3, k_r, devs, pdio):
    """Vref at one temperature: MR1's gate is Vref, so Iref (eq. 5) and the stack (eq. 6) are solved
    together; the operating point is the upper crossing (the start-up circuit leaves the
    zero-current one)."""
    def g(v):
        return stack_vref(iref_ekv(v, tk, k_r, devs, pdio), tk, devs, k7, k3)[0] - v

    hi = 1.2
    lo = hi
    while lo > 0.2 and g(lo) < 0:
        hi, lo = lo, lo - 0.05
    if g(lo) < 0:
        return float("nan"), float("nan")
    v = solve_up(lambda v: -g(v), 0.0, lo, hi, 24)
    return v, iref_ekv(v, tk, k_r, devs, pdio)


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
    pdio = ekv_params(pd, pmos, W_P_DIODE, L_P_DIODE)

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

    # refined model on the geometries as built (narrow MN4/5/7, wide MN3/6, MR1)
    w7, w3, wr = AS_BUILT_K7 * L_OUT, RATIO_SUB * AS_BUILT_K7 * L_OUT, AS_BUILT_K_R * L_MR1 * MR1_SEGMENTS
    devs = {}
    for name, w, l in (("narrow", w7, L_OUT), ("wide", w3, L_OUT), ("mr1", wr / MR1_SEGMENTS, L_MR1)):
        d = sweep("ekv_" + name, "sg13_lv_nmos", "%.3fu" % (w * 1e6), "%gu" % (l * 1e6), "n")
        devs[name] = ekv_params(d, device_params(d, w, l), w, l)
    # MR1 is MR1_SEGMENTS segments in series: K of the stack
    k_r_built, k7_built = AS_BUILT_K_R, AS_BUILT_K7
    vb27, ib27 = vref_ekv(T0, k7_built, RATIO_SUB * k7_built, k_r_built, devs, pdio)
    tcb, _ = box_tc(k7_built, RATIO_SUB * k7_built, k_r_built, devs, pdio)
    # zero-TC sizing with the refined model: K(MN7) at the as-built K(MR1) and ratio (golden search)
    lo, hi = math.log(0.3 * k7_built), math.log(3 * k7_built)
    for _ in range(10):
        m1, m2 = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        t1 = box_tc(math.exp(m1), RATIO_SUB * math.exp(m1), k_r_built, devs, pdio)[0]
        t2 = box_tc(math.exp(m2), RATIO_SUB * math.exp(m2), k_r_built, devs, pdio)[0]
        if t1 < t2:
            hi = m2
        else:
            lo = m1
    k7_ekv = math.exp(0.5 * (lo + hi))
    tc_ekv = box_tc(k7_ekv, RATIO_SUB * k7_ekv, k_r_built, devs, pdio)[0]
    return dict(nmos=nmos, pmos=pmos, vref_target=vref, vds=vds, k_r=k_r, k7=k7,
                vref27=v27, iref27=i27, tc=tc, curve=list(zip(temps, vr)),
                built_vref27=vb27, built_iref27=ib27, built_tc=tcb, k7_ekv=k7_ekv, tc_ekv=tc_ekv)


def size_lines(r, as_built=True):
    """Sizes as SPICE parameters: the schematic's instances use these names and nothing else."""
    # not as built: the refined model's zero-TC K(MN7) at the as-built K(MR1) (REF_HAND simulates it)
    k7, k_r = (AS_BUILT_K7, AS_BUILT_K_R) if as_built else (r["k7_ekv"], AS_BUILT_K_R)
    w7 = k7 * L_OUT
    w3 = RATIO_SUB * k7 * L_OUT
    w_r = k_r * L_MR1 * MR1_SEGMENTS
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
        ("ms3_w", MS3_W), ("ms3_l", MS3_L), ("cc_w", CC_W), ("cc_l", CC_L),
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
        "* refined model (EKV forward/reverse, parameters per geometry; eqs. 3, 5, 6 node by node):",
        "*   as built: Vref(27 C) = %.4f V, Iref = %.1f nA, box TC = %.1f ppm/C" % (
            r["built_vref27"], r["built_iref27"] * 1e9, r["built_tc"]),
        "*   zero-TC K(MN7) at the as-built K(MR1) = %.4f (model TC %.1f ppm/C); as built K(MN7) = %.4f"
        % (r["k7_ekv"], r["tc_ekv"], AS_BUILT_K7),
        "* as built (simulation-refined, see ref_hand.py): K(MR1) = %.5f (x%.2f of closed form), K(MN7) = %.4f (x%.2f)"
        % (AS_BUILT_K_R, AS_BUILT_K_R / r["k_r"], AS_BUILT_K7, AS_BUILT_K7 / r["k7"]),
        "* predicted_vref=%.5f predicted_iref=%.4e predicted_tc=%.2f" % (
            r["built_vref27"], r["built_iref27"], r["built_tc"]),
    ]
    return lines + size_lines(r)


def write_hand_sizes(r):
    """The hand analysis' own zero-TC sizing, for REF_HAND's second test (does it reach the TC?)."""
    hand = os.path.join(kitsim.BUILD, "ref_sizes_hand.spice")
    with open(hand, "w") as f:
        f.write("* hand-analysis sizes (not as built): REF_HAND simulates these\n"
                + "\n".join(size_lines(r, as_built=False)) + "\n")
    print("hand analysis: wrote", os.path.relpath(hand, kitsim.REPO))


def main():
    r = design()
    text = "\n".join(report(r)) + "\n"
    print(text, end="")
    out = os.path.join(kitsim.REPO, "blocks", "ref", "ref_sizes.spice")
    write_hand_sizes(r)
    if "--check" in sys.argv:
        old = open(out).read() if os.path.exists(out) else ""
        if old != text:
            sys.exit("hand analysis: %s is stale; run make hand and commit it" % out)
        print("hand analysis: ref_sizes.spice is up to date")
        return
    with open(out, "w") as f:
        f.write(text)
    print("hand analysis: wrote", os.path.relpath(out, kitsim.REPO))


if __name__ == "__main__":
    main()
