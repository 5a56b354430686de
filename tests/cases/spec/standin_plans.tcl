# STAND-INS, for developing flow/spec_check.tcl only: plan procs (INTERFACES.md section 3) for benches
# that have none yet, written from what the benches ran at 1ccff60. Never used by make spec-check or by
# flow/spec_check_test.tcl; pass it by hand: tclsh flow/spec_check.tcl -source tests/cases/spec/standin_plans.tcl
# A bench that has its own plan proc keeps it.

namespace eval standin {}
proc standin::points {conds} {
    set out {}
    foreach c $conds { lappend out [join $c /] }
    return $out
}

if {[info commands ::ref::plan] eq ""} {
    proc ::ref::plan {form} {
        set n [expr {$form eq "short" ? 10 : 100}]
        return [dict create ids {REF_TC REF_LR REF_PSRR100 REF_TSTART REF_VREF REF_HAND} \
                    points [standin::points [ref::conditions $form]] \
                    mc [dict create REF_VREF $n REF_TC $n] mc_seed {REF_VREF 12 REF_TC 12} \
                    mc_kind {REF_VREF global+mismatch REF_TC global+mismatch} \
                    sweeps {REF_TC {temp {-40 125}} REF_LR {vdd {1.08 1.32}} REF_PSRR100 {vdd {1.08 1.20} freq 100}
                        REF_TSTART {cases {ramp1us ramp1ms zero} ramps {1e-6 1e-3} from 1.08 within 0.01}}]
    }
}
if {[info commands ::fsense::plan] eq ""} {
    proc ::fsense::plan {form} {
        set pts {}
        foreach c [fsense::conditions $form] { lassign $c co t v r; lappend pts [fsense::cond $co $t $v $r] }
        set n [expr {$form eq "short" ? 10 : 100}]
        return [dict create ids {FS_RTRIP_SPREAD FS_MARGIN FS_MARGINAL} points $pts \
                    res_reason [expr {$form eq "short" ? "short form: the resistor corner that moves the trip the same way as the MOS corner" : ""}] \
                    mc [dict create FS_RTRIP_SPREAD $n] mc_seed [dict create FS_RTRIP_SPREAD $fsense::seed] \
                    mc_kind {FS_RTRIP_SPREAD global+mismatch} sweeps {FS_RTRIP_SPREAD {envelope_sigma tt-mismatch}}]
    }
}
if {[info commands ::latch::plan] eq ""} {
    proc ::latch::plan {form} {
        return [dict create ids {LATCH_WR} points [standin::points [latch::conditions $form]]]
    }
}
if {[info commands ::top::plan] eq ""} {
    proc ::top::plan {form} {
        set pts {}
        foreach c [flow::conditions $form] { lassign $c co t v; lappend pts $co/$t/$v/res_[top::rescorner $co] }
        return [dict create ids {TOP_READ RD_TIME RD_EPB SUB_IQ} points $pts \
                    res_reason "tt, sf, fs -> res_typ, ss -> res_bcs, ff -> res_wcs (the fuse-sense short-form pairing)"]
    }
}
if {[info commands ::lay::plan] eq ""} {
    proc ::lay::plan {form} {
        return [dict create ids {LAY_DRC LAY_LVS PEX_REF} pex_pairs {{typ tt/27/1.20}} blocks {ref}]
    }
}
