#!/usr/bin/env tclsh
# Spec conformance: holds spec/fuse_reader_spec.tsv and the benches' conditions against the given
# specification ../shared/spec/fuse_reader_spec.md (make spec-check).
#
#   tclsh flow/spec_check.tcl ?-md FILE? ?-tsv FILE? ?-source FILE ...?
#
#   a) every row of every ID table of the md (the subsystem's table, supporting rows, phase-2 rows):
#      each limit clause, read from the md's words, against the tsv row of the same ID and check (op,
#      limit, unit); IDs both ways. The limits are frozen: a tsv limit that differs from the md fails,
#      and so does any revision note in the tsv. A limit the md gives by another row's ("within the
#      REF_TC limit", "2 x RD_TIME limit") is taken from the md's own row, never from the tsv's, so a
#      pair eased together still fails.
#   b) the operating range (MOS corners, temperatures, supplies, resistor corners, short-form points,
#      MC sizes) and the "Conditions made explicit" section against what the benches simulate, read
#      from their <ns>::plan procs (INTERFACES: ids points res_reason mc mc_seed mc_kind sweeps
#      pex_pairs blocks), and the tsv's wording of the rows those conditions change.
#   c) the planted faults of the md: each row of its fault tables names kinds spec_check knows
#      (speccheck::fault_kinds); speccheck::required gives the test command every block and planted
#      fault of the specification, each of which needs a record or an entry on the known-failure list.
#
# -md / -tsv: other copies (the negative tests feed modified ones). -source: a Tcl file sourced after
# the bench files (tests only: a plan proc patched or stood in for).
# Output: one line per compared item, "SPEC OK <what>" or "SPEC DIFF <what>: md <x>, tsv|bench <y>",
# then "N passed, N failed". Exit 0 all equal, 1 any difference, 2 usage or flow error.

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spec.tcl]

namespace eval speccheck {
    variable md_path [file normalize [file join $flow::root .. shared spec fuse_reader_spec.md]]
    variable tsv_path [file join $flow::root spec fuse_reader_spec.tsv]
    variable sources {}
    variable plans {}
    variable passed 0
    variable failed 0

    # Bench files, each defining <ns>::plan (INTERFACES.md section 3), sourced as libraries.
    variable benches {
        ref    blocks/ref/bench/ref_benches.tcl
        fsense blocks/fsense/bench/fsense_benches.tcl
        latch  blocks/latch/bench/latch_benches.tcl
        inbuf  blocks/inbuf/bench/inbuf_benches.tcl
        top    top/bench/top_benches.tcl
        lay    flow/layout.tcl
    }
    # Benches whose PVT points must cover the md's operating range (lay is held through pex_pairs).
    variable pvt_benches {ref fsense latch top}

    # The md's wording -> tsv check, the only hand-made part of the limit comparison. One entry per
    # line: ID glob, md column (glob), clause regexp, the tsv checks the clause sets, and for a limit
    # given by reference ("within the REF_TC limit", "2 x RD_TIME limit") the tsv row it refers to.
    # First match wins. "-" marks a clause that is a value, not a limit (no tsv row).
    variable clause_map {
        {REF_TC          {limit (typ)}     {}                   {typ mc}     {}}
        {REF_TC          {limit (any PVT)} {}                   {pvt mc-all} {}}
        {FS_RTRIP_SPREAD {limit (typ)}     {}                   mc           {}}
        {*               {limit (typ)}     {}                   typ          {}}
        {*               {limit (any PVT)} {}                   pvt          {}}
        {REF_VREF        limit {^nominal from}                  -            {}}
        {REF_VREF        limit {^corners within}                corner       {}}
        {REF_VREF        limit {^MC sigma/mu}                   {mc mcm}     {}}
        {REF_HAND        limit {^predicted Vref within}         vref         {}}
        {REF_HAND        limit {within the REF_TC limit}        tc           {REF_TC typ}}
        {FS_TRIP         limit {^margin-low}                    mlow         {}}
        {FS_TRIP         limit {^margin-high}                   mhigh        {}}
        {BIAS_SETTLE     limit {first strobe}                   strobe       {}}
        {BIAS_SETTLE     limit {every read}                     read         {}}
        {SUB_IQ_OFF      limit {any PVT}                        pvt          {}}
        {SUB_IQ_OFF      limit {}                               typ          {}}
        {PEX_TOP         limit {RD_TIME within its limit}       rdtime       {RD_TIME pvt}}
        {PEX_*           limit {^each trip level}               trip         {}}
        {PEX_*           limit {\mmet$}                         pex          {}}
        {SEQ_STA         limit {setup and hold slack}           {setup hold} {}}
        {LAY_*           limit {}                               block        {}}
        {PEX_REF         limit {^meets}                         pex          {}}
        {PEX_REF         limit {^Vref within}                   layout       {}}
        {HV_LS           limit {\mns\M}                         delay        {}}
        {HV_LS           limit {\mnA\M}                         istatic      {}}
        {RED_TIME        limit {RD_TIME limit}                  pvt          {RD_TIME pvt}}
        {*               limit {}                               pvt          {}}
    }
    # Notes on the entries above:
    # - REF_TC mc / mc-all: "Conditions made explicit", REF_TC over MC: the median of the trimmed MC
    #   samples within the typical limit, every sample within the PVT limit.
    # - FS_RTRIP_SPREAD: the "limit (typ)" column of this row in the subsystem's table is the MC sigma/mu.
    # - REF_VREF "MC sigma/mu": global + mismatch on trimmed samples (mc) and mismatch alone (mcm), one limit.
    # - PEX_REF "Vref within N mV": held against the figure flow/layout.tcl judges with (lay::pex_vref_mv).
    # - PEX_BIAS/FMUX/FSENSE: the trip shift (check trip) and the rows met on the extracted netlist
    #   (check pex); PEX_TOP: TOP_READ met (pex) and RD_TIME within the RD_TIME row's limit (rdtime).
    # - SEQ_STA: one clause for two checks, the worst setup and the worst hold slack.
    # - the other single-limit rows (supporting, phase 2) hold at every PVT point: check pvt.

    # Units the md words differently from the tsv, which carries the unit the benches report (the
    # checker refuses a record whose unit is not its row's): ID glob, md unit, tsv unit, why they are
    # one unit. Units that differ only in an SI prefix (nA, uA) are compared by value (speccheck::si_factor).
    variable unit_alias {
        {REF_VREF        {% of nominal}             {% of tt}        {the nominal Vref is the tt value of the hand-analysis sizing}}
        {REF_HAND        {%}                        {% error}        {"predicted Vref within 5 %", the prediction's error in %}}
        {FS_MARGIN       {x resistance margin}      {x}              {a ratio of resistances}}
        {FS_RTRIP_SPREAD {x nominal trip}           {x nominal}      {a ratio to the nominal trip resistance}}
        {FS_TRIP         {}                         {x normal}       {"margin-low / normal": a ratio of trip resistances}}
        {BIAS_SETTLE     {% of its settled value}   {% of settled}   {PG against its settled value}}
        {BIAS_SETTLE     {%}                        {% of settled}   {"within 10 % during every read" of the same settled value}}
        {PEX_*           {% of the schematic's}     {% of schematic} {a trip level's shift from the schematic's}}
        {SEQ_STA         {}                         {ns}             {"slack >= 0": a slack is a time}}
    }

    # The md's planted faults (its tables whose first column is "fault"): a regexp on the fault's text,
    # and the planted faults it stands for, each {kind block} ("*": every block of the specification,
    # the blocks its PEX_<BLOCK> rows name). A fault file carries "# planted: <kind> <block>"; the test
    # command needs each of these caught, or on the known-failure list (id FAULT, check kind, condition
    # block). A fault row that matches no entry here fails spec-check: it has no test yet.
    variable fault_kinds {
        {{MR1 mis-sized}                              {{mr1_size ref}}}
        {{fuse-sense input net opened}                {{input_open fsense} {input_open_layout fsense}}}
        {{key device mis-sized in the layout}         {{lay_size *}}}
        {{a net shorted, and a net opened, in the layout} {{lay_short *} {lay_open *}}}
        {{spacing cut in the layout}                  {{lay_space *}}}
        {{one grid step past its schematic value}     {{lay_size_edge *}}}
        {{two ports swapped in the block's subcircuit line} {{lay_port_swap *}}}
    }

    # "Conditions made explicit": each topic the md names, and the words the tsv rows it changes must
    # carry (ID, check glob, regexp on the tsv parameter text). The bench side of each topic is
    # compared in speccheck::bench_checks. A topic not listed here fails: its condition has no check yet.
    variable topics {
        trim {
            {REF_VREF mc {trimmed}} {REF_VREF mc {untrimmed}} {REF_VREF corner {nominal (trim )?code}}
            {REF_TC mc* {trimmed}}
        }
        {REF_TC over MC} {
            {REF_TC mc {median}} {REF_TC mc-all {every}} {REF_TC mc* {global \+ mismatch}}
        }
        {never stuck} {
            {REF_TSTART * {1 us, 1 ms and 10 ms}} {REF_TSTART * {mirror}} {REF_TSTART * {dip}}
            {REF_TSTART pvt {never stuck}}
        }
        RD_EPB {
            {RD_EPB * {input buffers}}
        }
        {resistor corner} {
            {FS_MARGIN * {resistor corner}} {FS_MARGINAL * {resistor corner}}
            {FS_RTRIP_SPREAD pvt {resistor corner}} {TOP_READ * {resistor corner}}
            {RD_TIME * {resistor corner}} {SUB_IQ * {resistor corner}} {RD_EPB * {resistor corner}}
        }
        {sigma for envelopes} {
            {FS_RTRIP_SPREAD pvt {mismatch sigma}} {FS_MARGIN * {mismatch sigma}}
            {FS_RTRIP_SPREAD mc {global \+ mismatch}}
        }
        LVS {
            {LAY_LVS * {schematic alone}}
        }
        PEX {
            {PEX_REF * {extracted}} {PEX_REF * {tt/27/1.20}} {PEX_REF * {short form}}
        }
    }
}

# ------------------------------------------------------------------------------------------- output
proc speccheck::ok {what} {
    variable passed
    incr passed
    puts "SPEC OK $what"
}

# side: tsv or bench (what the md is held against)
proc speccheck::diff {what md got {side tsv}} {
    variable failed
    incr failed
    puts "SPEC DIFF $what: md $md, $side $got"
}

proc speccheck::usage {} {
    flow::die "usage: spec_check.tcl ?-md FILE? ?-tsv FILE? ?-source FILE ...?"
}

proc speccheck::parse_args {argv} {
    variable md_path
    variable tsv_path
    variable sources
    if {[llength $argv] % 2} { usage }
    foreach {k v} $argv {
        switch -- $k {
            -md     { set md_path [file normalize $v] }
            -tsv    { set tsv_path [file normalize $v] }
            -source { lappend sources [file normalize $v] }
            default { usage }
        }
    }
    foreach p [list $md_path $tsv_path {*}$sources] {
        if {![file readable $p]} { flow::die "spec_check: no readable file $p" }
    }
}

# ------------------------------------------------------------------------------------- md reading
# Markdown tables of the md: list of {section header rows}; a row is its list of cells.
proc speccheck::md_tables {text} {
    set tables {}
    set section ""
    set cur {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^#+\s+(.*)$} $line -> h]} { set section $h }
        if {[string index $line 0] ne "|"} {
            if {[llength $cur]} { lappend tables $cur; set cur {} }
            continue
        }
        set cells {}
        foreach c [lrange [split $line |] 1 end-1] { lappend cells [string trim $c] }
        if {![llength $cur]} {
            set cur [list $section $cells {}]
        } elseif {![regexp {^[-|: ]+$} $line]} {
            lset cur 2 [list {*}[lindex $cur 2] $cells]
        }
    }
    if {[llength $cur]} { lappend tables $cur }
    return $tables
}

# The md's spec rows: dict ID -> dict {section, columns: dict header -> cell}.
proc speccheck::md_rows {tables} {
    set rows {}
    foreach t $tables {
        lassign $t section header body
        if {[lindex $header 0] ne "ID"} continue
        foreach cells $body {
            set id [lindex $cells 0]
            if {[dict exists $rows $id]} { diff "$id: md row" "twice in the md" "-"; continue }
            set cols {}
            foreach h $header c $cells { dict set cols $h $c }
            dict set rows $id [dict create section $section cols $cols]
        }
    }
    return $rows
}

# Clauses of a limit cell: split on ";", then on "," where the next part holds a limit of its own
# (", every PVT point" or ", never a blow" stay with the clause before). Parentheses are dropped
# (conditions and paper figures: "(tt, 27 C)", "(paper 2.27 %)").
proc speccheck::clauses {text} {
    regsub -all {\([^)]*\)} $text "" text
    set out {}
    foreach piece [split $text \;] {
        set cur ""
        foreach part [split $piece ,] {
            set part [string trim $part]
            if {$part eq ""} continue
            if {$cur ne "" && [parse_clause $part] eq ""} {
                append cur ", $part"
            } else {
                if {$cur ne ""} { lappend out $cur }
                set cur $part
            }
        }
        if {$cur ne ""} { lappend out $cur }
    }
    return $out
}

# A unit is the words after the number, up to "at", "to", "every", "for", "any", "during" or the end
# ("% of the trip", "uA any PVT" -> uA, "0 at every corner" -> no unit).
proc speccheck::unit_of {rest} {
    regsub {[,;(].*$} $rest "" rest
    regsub {(^|\s+)(at|to|every|for|any|during)(\s.*)?$} $rest "" rest
    return [string trim $rest " ,."]
}

# One clause -> {op limit unit ?ref factor?}, or "" when it states no limit. ref: the ID whose limit
# the clause names ("within the REF_TC limit", "<= 2 x RD_TIME limit").
proc speccheck::parse_clause {c} {
    set num {[-+]?[0-9]+(?:\.[0-9]+)?}
    if {[regexp "<=\\s*($num)\\s*x\\s+(\\w+)\\s+limit" $c -> k ref]} { return [list max "" "" $ref $k] }
    if {[regexp {within the (\w+) limit} $c -> ref]} { return [list max "" "" $ref 1] }
    if {[regexp {^(\w+) within its limit} $c -> ref]} { return [list max "" "" $ref 1] }
    if {[regexp "($num)\\s*\\.\\.\\s*($num)\\s*(.*)$" $c -> lo hi rest]} { return [list range $lo..$hi [unit_of $rest]] }
    if {[regexp "<=\\s*($num)\\s*(.*)$" $c -> v rest]} { return [list max $v [unit_of $rest]] }
    if {[regexp ">=\\s*($num)\\s*(.*)$" $c -> v rest]} { return [list min $v [unit_of $rest]] }
    if {[regexp "within\\s+(?:\\+-)?\\s*($num)\\s*(.*)$" $c -> v rest]} { return [list abs $v [unit_of $rest]] }
    # a count that must be zero ("0 errors")
    if {[regexp {^0\s+(\w+)$} $c -> u]} { return [list max 0 $u] }
    if {[regexp -nocase {\m(match|correct|flagged|meets|met)\M} $c]} { return [list pass pass ""] }
    return ""
}

# The md's unit and the tsv's are the same unit for row id: equal, or a pair of unit_alias.
proc speccheck::unit_same {id md tsv} {
    variable unit_alias
    if {$md eq $tsv} { return 1 }
    foreach a $unit_alias {
        lassign $a idg amd atsv
        if {[string match $idg $id] && $amd eq $md && $atsv eq $tsv} { return 1 }
    }
    return 0
}

# Factor that turns a limit in the md's unit into the tsv's when the two differ only in an SI prefix
# ("2 uA" = "2000 nA"), else "".
proc speccheck::si_factor {md tsv} {
    set pre {p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 G 1e9}
    if {[string length $md] < 2 || [string length $tsv] < 2} { return "" }
    set a [string index $md 0]
    set b [string index $tsv 0]
    if {[string range $md 1 end] ne [string range $tsv 1 end] || ![dict exists $pre $a] || ![dict exists $pre $b]} { return "" }
    return [expr {[dict get $pre $a] / [dict get $pre $b]}]
}

# the checker's wording of a limit (flow/spec.tcl), without the trailing blank of a unitless limit
proc speccheck::limit_text {op limit unit} {
    return [string trim [spec::limit_text $op $limit $unit]]
}

# Which tsv checks a clause of an md cell sets: {checks ref} from clause_map.
proc speccheck::map_clause {id column clause} {
    variable clause_map
    foreach m $clause_map {
        lassign $m idg colg re checks ref
        if {![string match $idg $id] || ![string match $colg $column]} continue
        if {$re ne "" && ![regexp $re $clause]} continue
        return [list $checks $ref]
    }
    return ""
}

# ------------------------------------------------------------------------------------ tsv reading
# the checker's own reader (flow/spec.tcl): the rows spec-check compares are the rows the checker judges
proc speccheck::read_tsv {path} {
    if {[catch {spec::read $path} rows]} { flow::die $rows }
    return $rows
}

proc speccheck::num_eq {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b]} { return [expr {$a eq $b}] }
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}]
}

proc speccheck::limit_eq {op a b} {
    if {$op eq "range"} {
        set pa [split [string map {.. |} $a] |]
        set pb [split [string map {.. |} $b] |]
        if {[llength $pa] != 2 || [llength $pb] != 2} { return 0 }
        return [expr {[num_eq [lindex $pa 0] [lindex $pb 0]] && [num_eq [lindex $pa 1] [lindex $pb 1]]}]
    }
    return [num_eq $a $b]
}

# The md's own limit of row (id, check): {op limit unit}, read from its cells as compare_rows reads
# them, or "" when the md gives none. A limit that names another row's is resolved from the md too.
proc speccheck::md_limit {mdrows id chk {depth 0}} {
    if {![dict exists $mdrows $id] || $depth > 3} { return "" }
    dict for {col cell} [dict get $mdrows $id cols] {
        if {![string match {limit*} $col]} continue
        foreach c [clauses $cell] {
            set m [map_clause $id $col $c]
            if {$m eq "" || $chk ni [lindex $m 0]} continue
            set p [parse_clause $c]
            if {$p eq ""} continue
            lassign $p op limit unit pref factor
            if {$pref ne ""} {
                lassign [lindex $m 1] rid rchk
                set r [md_limit $mdrows $rid $rchk [expr {$depth + 1}]]
                if {$r eq ""} { return "" }
                lassign $r - rlim unit
                set limit [expr {$factor * $rlim}]
                if {$limit == int($limit)} { set limit [expr {int($limit)}] }
            }
            return [list $op $limit $unit]
        }
    }
    return ""
}

# ---------------------------------------------------------------------------- a) md rows vs tsv
proc speccheck::compare_rows {md tsv} {
    set mdrows [md_rows [md_tables $md]]
    # expected: dict "id check" -> {op limit unit source}
    set want {}
    set tsvids {}
    foreach r $tsv { if {[dict get $r id] ni $tsvids} { lappend tsvids [dict get $r id] } }
    set tsvrow {}
    foreach r $tsv {
        set k [list [dict get $r id] [dict get $r check]]
        if {[dict exists $tsvrow $k]} { diff "[join $k { }]: tsv row" "one row" "twice"; continue }
        dict set tsvrow $k $r
    }
    dict for {id row} $mdrows {
        if {$id ni $tsvids} {
            diff "$id: row" "present ([dict get $row section])" "no row"
            continue
        }
        dict for {col cell} [dict get $row cols] {
            if {![string match {limit*} $col]} continue
            set cls [clauses $cell]
            if {![llength $cls]} { diff "$id ($col): limit" "'$cell'" "- (no limit clause read from the md)" ; continue }
            foreach c $cls {
                set m [map_clause $id $col $c]
                if {$m eq ""} { diff "$id ($col): clause '$c'" "no mapping" "-"; continue }
                lassign $m checks ref
                if {$checks eq "-"} continue
                set p [parse_clause $c]
                if {$p eq ""} { diff "$id ($col): clause '$c'" "no limit read" "-"; continue }
                lassign $p op limit unit pref factor
                if {$pref ne ""} {
                    # a limit given by another row's limit: the md's own figure of that row (the tsv's
                    # would let a pair eased together pass)
                    lassign $ref rid rchk
                    if {$rid ne $pref} { diff "$id ($col): clause '$c'" "refers to $pref" "mapping names $rid"; continue }
                    set rl [md_limit $mdrows $rid $rchk]
                    if {$rl eq ""} { diff "$id ($col): '$c'" "the $rid $rchk limit" "no such limit in the md"; continue }
                    set limit [expr {$factor * [lindex $rl 1]}]
                    if {$limit == int($limit)} { set limit [expr {int($limit)}] }
                    set unit [lindex $rl 2]
                }
                foreach chk $checks {
                    set k [list $id $chk]
                    set new [list $op $limit $unit "$col: $c"]
                    if {[dict exists $want $k]} {
                        lassign [dict get $want $k] op0 lim0 unit0
                        if {$op0 ne $op || ![limit_eq $op $lim0 $limit] || $unit0 ne $unit} {
                            diff "$id $chk: md clauses" "'[lindex [dict get $want $k] 3]' and '$c' disagree" "-"
                        }
                        continue
                    }
                    dict set want $k $new
                }
            }
        }
    }
    foreach id $tsvids {
        if {![dict exists $mdrows $id]} { diff "$id: row" "no row" "present" }
    }
    # the typical condition a "limit (typ)" cell (or a supporting row's "limit" cell) names, "(tt, 27 C,
    # 1.20 V)", against the typ row's applies glob (which may add the typical resistor corner, /res_typ)
    dict for {id row} $mdrows {
        set cols [dict get $row cols]
        set cell ""
        foreach col {{limit (typ)} limit} { if {[dict exists $cols $col]} { set cell [dict get $cols $col]; break } }
        if {![regexp {\((tt)(?:, (-?\d+) C)?(?:, ([0-9.]+) V)?\)} $cell -> c t v]} continue
        if {![dict exists $tsvrow [list $id typ]]} continue
        # (string forms kept: expr would turn 1.20 into 1.2)
        if {$t eq ""} { set t * }
        if {$v eq ""} { set v * }
        set glob $c/$t/$v
        set got [dict get $tsvrow [list $id typ] applies]
        if {$got eq $glob || $got eq "$glob/res_typ"} { ok "$id typ applies: $got" } else { diff "$id typ applies" "$glob (or $glob/res_typ)" $got }
    }
    # each expected (id, check) against its tsv row
    dict for {k w} $want {
        lassign $w op limit unit src
        lassign $k id chk
        if {$chk eq "layout"} { compare_pex_vref $id $op $limit $unit; continue }
        set mdtext [limit_text $op $limit $unit]
        if {![dict exists $tsvrow $k]} {
            if {$id in $tsvids} { diff "$id $chk" "$mdtext ($src)" "no row" }
            continue
        }
        set r [dict get $tsvrow $k]
        set top [dict get $r op]
        set tlim [dict get $r limit]
        set tunit [dict get $r unit]
        set tsvtext [limit_text $top $tlim $tunit]
        # a unit that differs from the md's only in its SI prefix: the md's limit in the tsv's unit
        set f [expr {[unit_same $id $unit $tunit] ? 1 : [si_factor $unit $tunit]}]
        if {$top ne $op || $f eq ""} {
            diff "$id $chk" $mdtext $tsvtext
            continue
        }
        set mdlim $limit
        if {$f != 1} {
            set mdlim [join [lmap x [split [string map {.. |} $limit] |] { expr {$x * $f} }] ..]
        }
        if {[limit_eq $op $mdlim $tlim]} {
            ok "$id $chk: $mdtext[expr {$tunit ne $unit ? " (tsv: $tsvtext)" : ""}]"
        } else {
            diff "$id $chk" $mdtext "$tsvtext (limits are frozen: the tsv must hold the md's limit)"
        }
    }
    dict for {k r} $tsvrow {
        if {![dict exists $want $k] && [dict exists $mdrows [lindex $k 0]]} {
            diff "[join $k { }]" "no such limit" [limit_text [dict get $r op] [dict get $r limit] [dict get $r unit]]
        }
    }
    # no revision note anywhere in a row: the limits are frozen
    set nrev 0
    foreach r $tsv {
        foreach field {applies paper param} {
            if {[regexp -nocase {\mrevis(ed|ion)\M[^.;]*} [dict get $r $field] note]} {
                incr nrev
                diff "[dict get $r id] [dict get $r check]: revision note" "limits frozen, no revision" "$field says '[string range $note 0 60]'"
            }
        }
    }
    if {!$nrev} { ok "no revision note in the tsv: every limit is the md's" }
    return $mdrows
}

# PEX_REF "Vref within N mV of schematic": the figure lay::pex judges with.
proc speccheck::compare_pex_vref {id op limit unit} {
    set what "$id Vref shift schematic -> extracted (flow/layout.tcl)"
    variable plans
    set got [pget [dict get $plans lay short] pex_vref_mv]
    if {$got ne ""} {
        # lay::plan's own figure
    } elseif {[info exists ::lay::pex_vref_mv]} {
        set got $::lay::pex_vref_mv
    } elseif {[info procs ::lay::pex] ne "" && [regexp {abs\(\$dmv\)\s*>\s*([0-9.]+)} [info body ::lay::pex] -> v]} {
        set got $v
    }
    if {$got eq ""} { diff $what "[limit_text $op $limit $unit]" "no figure found (lay::pex_vref_mv)" bench; return }
    if {![string match "mV*" $unit] || ![num_eq $limit $got]} {
        diff $what [limit_text $op $limit $unit] "+-$got mV" bench
    } else {
        ok "$what: +-$limit mV"
    }
}

# ------------------------------------------------------------------------ b) benches' conditions
# Source the bench files as libraries: nothing may run (no ngspice, xschem, klayout, ...) while they
# are sourced or while plan runs. exec and pipe opens are watched; nproc (flow::ncores) is allowed.
proc speccheck::watch {on} {
    variable ran
    if {$on} {
        set ran {}
        rename ::exec ::speccheck::real_exec
        rename ::open ::speccheck::real_open
        proc ::exec {args} {
            set cmd [lindex $args 0]
            if {$cmd ne "nproc"} { lappend ::speccheck::ran "exec $args"; error "spec_check: '$cmd' run while reading the plans" }
            return [::speccheck::real_exec {*}$args]
        }
        proc ::open {args} {
            if {[string index [lindex $args 0] 0] eq "|"} { lappend ::speccheck::ran "open [lindex $args 0]"; error "spec_check: pipe opened while reading the plans" }
            return [::speccheck::real_open {*}$args]
        }
    } else {
        rename ::exec {}
        rename ::open {}
        rename ::speccheck::real_exec ::exec
        rename ::speccheck::real_open ::open
    }
}

# dict ns -> form -> plan dict ("" where the bench has no plan proc)
proc speccheck::read_plans {} {
    variable benches
    variable sources
    variable ran
    watch 1
    foreach {ns file} $benches {
        set path [file join $flow::root $file]
        if {[catch {uplevel #0 [list source $path]} err]} {
            watch 0
            flow::die "sourcing $file failed: $err"
        }
    }
    foreach s $sources {
        if {[catch {uplevel #0 [list source $s]} err]} { watch 0; flow::die "sourcing $s failed: $err" }
    }
    set plans {}
    foreach {ns file} $benches {
        foreach form {short full} {
            if {[info commands ::${ns}::plan] eq ""} { dict set plans $ns $form ""; continue }
            if {[catch {::${ns}::plan $form} p]} { watch 0; flow::die "${ns}::plan $form failed: $p" }
            if {[catch {dict size $p}]} { watch 0; flow::die "${ns}::plan $form returned no dict: $p" }
            dict set plans $ns $form $p
        }
    }
    watch 0
    if {[llength $ran]} {
        diff "bench files sourced as libraries" "nothing runs" "ran: [join $ran {; }]" bench
    } else {
        ok "bench files sourced as libraries: nothing ran (no exec, no pipe) while sourcing and planning"
    }
    return $plans
}

proc speccheck::pget {plan args} {
    if {$plan ne "" && [dict exists $plan {*}$args]} { return [dict get $plan {*}$args] }
    return ""
}

# The operating range of the md: dict corners temps vdds res short mc_short mc_full
proc speccheck::md_range {md} {
    if {![regexp {(?s)Operating range:(.*?)\n\s*\n} "$md\n\n" -> opr]} { flow::die "md: no 'Operating range:' paragraph" }
    # the paragraphs wrap anywhere: one space for each run of white space
    regsub -all {\s+} $opr " " opr
    regsub -all {\s+} $md " " md
    set r {}
    if {![regexp {VDD ([-0-9. /]+) V} $opr -> v]} { flow::die "md operating range: no VDD list" }
    dict set r vdds [regexp -all -inline {[0-9.]+} $v]
    if {![regexp {T ([-0-9 /]+) C} $opr -> t]} { flow::die "md operating range: no temperature list" }
    dict set r temps [regexp -all -inline -- {-?[0-9]+} $t]
    set cs {}
    foreach {- c} [regexp -all -inline {\mmos_(\w+)} $opr] { lappend cs $c }
    dict set r corners $cs
    set rs {}
    foreach {- c} [regexp -all -inline {\mres_(\w+)} $opr] { lappend rs $c }
    dict set r res $rs
    if {![regexp {(?s)Short form[^:]*:(.*?)Full form} $md -> sf]} { flow::die "md: no 'Short form ... Full form' text" }
    dict set r short [regexp -all -inline {[a-z]{2}/-?[0-9]+/[0-9.]+} $sf]
    if {![regexp {MC of at least (\d+) samples} $sf -> n]} { flow::die "md: no short-form MC size" }
    dict set r mc_short $n
    if {![regexp {(?s)Full form.*?MC of >= (\d+)\M} $md -> n]} { flow::die "md: no full-form MC size" }
    dict set r mc_full $n
    return $r
}

# "Conditions made explicit": dict topic -> condition text
proc speccheck::md_topics {md} {
    set out {}
    foreach t [md_tables $md] {
        lassign $t section header body
        if {![string match -nocase "Conditions made explicit*" $section] || [lindex $header 0] ne "topic"} continue
        foreach cells $body { dict set out [lindex $cells 0] [lindex $cells 1] }
    }
    if {![dict size $out]} { flow::die "md: no 'Conditions made explicit' table (topic | condition)" }
    return $out
}

# "1 us" -> 1e-06
proc speccheck::seconds {n u} {
    return [format %g [expr {$n * [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9} $u]}]]
}

proc speccheck::list_eq {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {![num_eq $x $y]} { return 0 } }
    return 1
}

# A list sorted as numbers, or "" when it is not a list of numbers.
proc speccheck::numeric_sorted {xs} {
    foreach x $xs { if {![string is double -strict $x]} { return "" } }
    return [lsort -real $xs]
}

# The bench that holds key/ID in its plan (first in bench order), or "".
proc speccheck::who {plans form key id} {
    variable benches
    foreach {ns file} $benches {
        set p [dict get $plans $ns $form]
        if {[dict exists $p $key $id] || ($key eq "ids" && $id in [pget $p ids])} { return $ns }
    }
    return ""
}

proc speccheck::bench_checks {md mdrows tsv plans} {
    variable benches
    variable pvt_benches
    variable topics
    set range [md_range $md]
    set conds [md_topics $md]
    set corners [dict get $range corners]
    set temps [dict get $range temps]
    set vdds [dict get $range vdds]
    set rescs [dict get $range res]
    set grid {}
    foreach c $corners { foreach t $temps { foreach v $vdds { lappend grid $c/$t/$v } } }

    # every bench has its plan
    foreach {ns file} $benches {
        foreach form {short full} {
            if {[dict get $plans $ns $form] eq ""} { diff "${ns}::plan $form" "a plan (INTERFACES section 3)" "no plan proc in $file" bench }
        }
    }
    # the IDs a bench says it measures are rows of the spec
    set tsvids {}
    foreach r $tsv { lappend tsvids [dict get $r id] }
    foreach {ns file} $benches {
        set ids [pget [dict get $plans $ns short] ids]
        set bad {}
        foreach id $ids { if {$id ni $tsvids} { lappend bad $id } }
        if {[llength $bad]} { diff "${ns}::plan ids" "spec IDs" "not in the spec: $bad" bench } elseif {[llength $ids]} { ok "${ns}::plan ids are spec rows: $ids" }
    }

    # Resistor corners: the benches the topic names ("Fuse-sense and top-level PVT points")
    set restopic [expr {[dict exists $conds {resistor corner}] ? [dict get $conds {resistor corner}] : ""}]
    set res_benches {}
    if {[regexp -nocase {fuse-sense} $restopic]} { lappend res_benches fsense }
    if {[regexp -nocase {top-level} $restopic]} { lappend res_benches top }

    # PVT points of each bench, each form
    foreach ns $pvt_benches {
        foreach form {short full} {
            set p [dict get $plans $ns $form]
            if {$p eq ""} continue
            set pts [pget $p points]
            set what "$ns $form form points"
            # corner/temp/vdd -> resistor corners named
            set cov {}
            set outside {}
            set malformed {}
            foreach pt $pts {
                set parts [split $pt /]
                set ctv [join [lrange $parts 0 2] /]
                if {[llength $parts] < 3 || [llength $parts] > 4} { lappend malformed $pt; continue }
                if {$ctv ni $grid} { lappend outside $pt }
                if {[llength $parts] == 4} {
                    if {![regexp {^res_(\w+)$} [lindex $parts 3] -> rc] || $rc ni $rescs} { lappend malformed $pt; continue }
                    dict lappend cov $ctv $rc
                } else {
                    dict lappend cov $ctv -
                }
            }
            if {[llength $malformed]} { diff "$what: format" "corner/temp/vdd or corner/temp/vdd/res_<[join $rescs |]>" "[lrange $malformed 0 5]" bench }
            if {[llength $outside]} { diff "$what: operating range" "corners {$corners}, T {$temps}, VDD {$vdds}" "outside: [lrange $outside 0 5]" bench }
            set need [expr {$form eq "full" ? $grid : [dict get $range short]}]
            set missing {}
            foreach g $need { if {![dict exists $cov $g]} { lappend missing $g } }
            set needtext [expr {$form eq "full" ? "[llength $grid] points ([llength $corners] corners x [llength $temps] T x [llength $vdds] VDD)" : "[join $need {, }]"}]
            if {[llength $missing]} {
                diff $what $needtext "missing [llength $missing]: [lrange $missing 0 8][expr {[llength $missing] > 9 ? " ..." : ""}]" bench
            } elseif {![llength $malformed] && ![llength $outside]} {
                ok "$what: $needtext"
            }
            # resistor corners
            if {$ns in $res_benches} {
                set reason [pget $p res_reason]
                set bad {}
                set single 0
                dict for {ctv rs} $cov {
                    set rs [lsort -unique $rs]
                    if {$rs eq [lsort $rescs]} continue
                    if {[llength $rs] == 1 && $rs ne "-"} {
                        incr single
                        # res_reason: one reason for every such point, or a dict point -> reason
                        set why $reason
                        if {[llength $reason] >= 2 && [llength $reason] % 2 == 0 && [string match */* [lindex $reason 0]]} {
                            set why ""
                            foreach key [list $ctv/res_$rs $ctv] { if {[dict exists $reason $key]} { set why [dict get $reason $key]; break } }
                        }
                        if {[string trim $why] eq ""} { lappend bad "$ctv/res_$rs (no res_reason)" }
                        continue
                    }
                    lappend bad "$ctv: [join $rs ,]"
                }
                if {[llength $bad]} {
                    diff "$what: resistor corners" "every one of {$rescs} at each point, or one with its reason" "[join [lrange $bad 0 5] {; }]" bench
                } else {
                    ok "$what: resistor corners, all of {$rescs} or one with a reason ($single points with one: '[string range $reason 0 70]')"
                }
            } else {
                set withres 0
                foreach pt $pts { if {[llength [split $pt /]] == 4} { incr withres } }
                if {$withres} { diff "$what: resistor corner" "none for this bench" "$withres points name one" bench }
            }
        }
    }

    # MC sizes: rows whose md text names MC, and REF_TC over MC
    set mcmin {}
    dict for {id row} $mdrows {
        if {[regexp {\mMC\M} [join [dict values [dict get $row cols]]]]} {
            dict set mcmin $id [list [dict get $range mc_short] [dict get $range mc_full] "rows marked MC"]
        }
    }
    set kind {}
    dict for {id row} $mdrows {
        if {[regexp -nocase {global \+ mismatch} [join [dict values [dict get $row cols]]]]} { dict set kind $id global+mismatch }
    }
    if {[dict exists $conds {REF_TC over MC}]} {
        set t [dict get $conds {REF_TC over MC}]
        if {[regexp {Short form >= (\d+) samples, full form >= (\d+)} $t -> s f]} {
            dict set mcmin REF_TC [list $s $f "REF_TC over MC"]
        } else {
            diff "REF_TC over MC: sample counts" "'$t'" "not read" bench
        }
        if {[regexp -nocase {global \+ mismatch} $t]} { dict set kind REF_TC global+mismatch }
        # the limits it names are the REF_TC row's
        set cols [dict get $mdrows REF_TC cols]
        foreach {re col} {{median within the typical limit \(([0-9.]+)} {limit (typ)} {every sample within the PVT limit \(([0-9.]+)} {limit (any PVT)}} {
            if {[regexp $re $t -> v] && [regexp {<=\s*([0-9.]+)} [dict get $cols $col] -> w]} {
                if {[num_eq $v $w]} { ok "REF_TC over MC: limit $v ppm/C = the REF_TC row's $col" } else { diff "REF_TC over MC" "$v in the conditions" "$w in the REF_TC row ($col)" md }
            } else {
                diff "REF_TC over MC: limit" "'$re' in '$t'" "not found" md
            }
        }
    }
    if {[dict exists $conds {sigma for envelopes}] && [regexp -nocase {MC row uses global \+ mismatch} [dict get $conds {sigma for envelopes}]]} {
        dict set kind FS_RTRIP_SPREAD global+mismatch
    }
    dict for {id m} $mcmin {
        lassign $m smin fmin src
        foreach form {short full} min [list $smin $fmin] {
            set ns [who $plans $form mc $id]
            if {$ns eq ""} { diff "$id MC samples ($form, $src)" ">= $min" "no bench plans an MC" bench; continue }
            set p [dict get $plans $ns $form]
            set n [dict get $p mc $id]
            if {![string is integer -strict $n] || $n < $min} { diff "$id MC samples ($form, $src)" ">= $min" "$n (${ns}::plan)" bench } else { ok "$id MC samples ($form, $src): $n >= $min (${ns}::plan)" }
            set seed [pget $p mc_seed $id]
            if {![string is integer -strict $seed]} { diff "$id MC seed ($form)" "a fixed seed" "'$seed' (${ns}::plan)" bench } else { ok "$id MC seed ($form): fixed, $seed" }
            if {[dict exists $kind $id]} {
                set k [pget $p mc_kind $id]
                if {$k ne [dict get $kind $id]} { diff "$id MC kind ($form)" [dict get $kind $id] "'$k' (${ns}::plan)" bench } else { ok "$id MC kind ($form): $k" }
            }
        }
    }

    # Swept conditions of the subsystem's rows and of "never stuck"
    set cols_of [list apply {{mdrows id} { return [join [dict values [dict get $mdrows $id cols]] " | "] }}]
    set sweeps {}
    if {[dict exists $mdrows REF_TC] && [regexp {(-?\d+)\.\.(-?\d+) C} [{*}$cols_of $mdrows REF_TC] -> a b]} {
        lappend sweeps REF_TC temp [list $a $b]
    }
    if {[dict exists $mdrows REF_LR] && [regexp {VDD ([0-9.]+)\.\.([0-9.]+) V} [{*}$cols_of $mdrows REF_LR] -> a b]} {
        lappend sweeps REF_LR vdd [list $a $b]
    }
    if {[dict exists $mdrows REF_PSRR100]} {
        set t [{*}$cols_of $mdrows REF_PSRR100]
        if {[regexp {VDD ([0-9.]+) V and ([0-9.]+) V} $t -> a b]} { lappend sweeps REF_PSRR100 vdd [list $a $b] }
        if {[regexp {at (\d+) Hz} $t -> f]} { lappend sweeps REF_PSRR100 freq $f }
    }
    if {[dict exists $mdrows REF_TSTART]} {
        set t [{*}$cols_of $mdrows REF_TSTART]
        if {[regexp {crossing ([0-9.]+) V} $t -> v]} { lappend sweeps REF_TSTART from $v }
        if {[regexp {within (\d+(?:\.\d+)?) %} $t -> w]} { lappend sweeps REF_TSTART within [expr {$w / 100.0}] }
    }
    set startcases {}
    if {[dict exists $conds {never stuck}]} {
        set t [dict get $conds {never stuck}]
        if {[regexp {ramps of ([^;]*?) from all-zero} $t -> rl]} {
            set ramps {}
            foreach {- n u} [regexp -all -inline {(\d+(?:\.\d+)?) (s|ms|us|ns)} $rl] {
                lappend ramps [seconds $n $u]
                lappend startcases ramp$n$u
            }
            lappend sweeps REF_TSTART ramps $ramps
        } else { diff "never stuck: VDD ramps" "'$t'" "not read" md }
        if {[regexp {(\d+) (us|ms) dip} $t -> n u]} {
            lappend sweeps REF_TSTART dip [seconds $n $u]
            lappend startcases dip$n$u
        } else { diff "never stuck: dip" "'$t'" "not read" md }
        # INTERFACES case names for the states the topic lists
        if {[regexp -nocase {mirror held off} $t]} { lappend startcases halfon }
    }
    foreach {id key val} $sweeps {
        foreach form {short full} {
            set ns [who $plans $form sweeps $id]
            set what "$id $key ($form)"
            if {$ns eq ""} { diff $what $val "no bench plans sweeps for $id" bench; continue }
            set got [pget [dict get $plans $ns $form] sweeps $id $key]
            if {[list_eq [lsort -real $val] [numeric_sorted $got]]} { ok "$what: $val (${ns}::plan)" } else { diff $what $val "'$got' (${ns}::plan)" bench }
        }
    }
    if {[llength $startcases]} {
        foreach form {short full} {
            set ns [who $plans $form sweeps REF_TSTART]
            if {$ns eq ""} { diff "REF_TSTART cases ($form)" $startcases "no bench plans sweeps for REF_TSTART" bench; continue }
            set got [pget [dict get $plans $ns $form] sweeps REF_TSTART cases]
            set miss {}
            foreach c $startcases { if {$c ni $got} { lappend miss $c } }
            if {[llength $miss]} { diff "REF_TSTART cases ($form)" $startcases "'$got', missing $miss" bench } else { ok "REF_TSTART cases ($form): $got" }
            if {"REF_TSTART" ni [pget [dict get $plans $ns $form] ids]} { diff "REF_TSTART ($form)" "at every corner of the bench" "$ns plan ids lack REF_TSTART" bench }
        }
    }

    # Corner lists a bench sweeps at one condition (REF_VREF corners): full form every md corner,
    # short form at least the corners of the short-form points
    set shortcs {}
    foreach pt [dict get $range short] { lappend shortcs [lindex [split $pt /] 0] }
    foreach {ns file} $benches {
        foreach form {short full} {
            set sw [pget [dict get $plans $ns $form] sweeps]
            if {[catch {dict keys $sw} ids]} continue
            foreach id $ids {
                if {![dict exists $sw $id corners]} continue
                set got [dict get $sw $id corners]
                set need [expr {$form eq "full" ? $corners : $shortcs}]
                set miss {}
                foreach c $need { if {$c ni $got} { lappend miss $c } }
                set extra {}
                foreach c $got { if {$c ni $corners} { lappend extra $c } }
                if {[llength $miss] || [llength $extra]} {
                    diff "$id corners ($form)" $need "'$got'[expr {[llength $miss] ? ", missing $miss" : ""}][expr {[llength $extra] ? ", not in the md $extra" : ""}] (${ns}::plan)" bench
                } else {
                    ok "$id corners ($form): $got (${ns}::plan)"
                }
            }
        }
    }

    # Sigma for the envelopes: the rows the topic names ("FS_RTRIP_SPREAD pvt and FS_MARGIN use the
    # mismatch sigma measured at that PVT point") plan envelope_sigma per-point-mismatch
    if {[dict exists $conds {sigma for envelopes}]} {
        set t [dict get $conds {sigma for envelopes}]
        if {[regexp -nocase {^(.*?) use the mismatch sigma measured at that PVT point} $t -> who_text]} {
            foreach id [regexp -all -inline {\m[A-Z][A-Z0-9]*(?:_[A-Z0-9]+)+\M} $who_text] {
                foreach form {short full} {
                    set ns [who $plans $form sweeps $id]
                    set got [expr {$ns eq "" ? "" : [pget [dict get $plans $ns $form] sweeps $id envelope_sigma]}]
                    if {$got eq "per-point-mismatch"} { ok "$id envelope sigma ($form): $got (${ns}::plan)" } else { diff "$id envelope sigma ($form)" per-point-mismatch "'$got'[expr {$ns eq "" ? " (no bench plans sweeps for $id)" : " (${ns}::plan)"}]" bench }
                }
            }
        } else { diff "sigma for envelopes" "'$t'" "not read" md }
    }

    # PEX: tt/27/1.20 and the two extreme short-form corners
    if {[dict exists $conds PEX]} {
        set t [dict get $conds PEX]
        set want {}
        foreach pt [regexp -all -inline {[a-z]{2}/-?[0-9]+/[0-9.]+} $t] { lappend want $pt }
        if {[regexp -nocase {extreme corners of the short form} $t]} {
            foreach pt [dict get $range short] { if {$pt ni $want} { lappend want $pt } }
        }
        foreach form {short full} {
            set p [dict get $plans lay $form]
            set pairs [pget $p pex_pairs]
            set got {}
            foreach pr $pairs { lappend got [lindex $pr end] }
            set miss {}
            foreach w $want { if {$w ni $got} { lappend miss $w } }
            set extra {}
            foreach g $got { if {$g ni $want} { lappend extra $g } }
            if {[llength $miss] || [llength $extra]} {
                diff "PEX pairs ($form)" "extraction at [join $want {, }]" "'$pairs'[expr {[llength $miss] ? ", missing $miss" : ""}][expr {[llength $extra] ? ", not in the md $extra" : ""}]" bench
            } else {
                ok "PEX pairs ($form): $pairs; blocks with a layout: [pget $p blocks]"
            }
        }
    }

    # Topics: each known, and the tsv rows it changes say so
    dict for {topic text} $conds {
        if {![dict exists $topics $topic]} { diff "Conditions made explicit: '$topic'" "'$text'" "no check for this topic in spec_check.tcl" bench; continue }
        foreach need [dict get $topics $topic] {
            lassign $need id chkg re
            set hit 0
            foreach r $tsv {
                if {[dict get $r id] ne $id || ![string match $chkg [dict get $r check]]} continue
                incr hit
                if {[regexp -nocase $re [dict get $r param]]} {
                    ok "$topic: tsv $id [dict get $r check] says '$re'"
                } else {
                    diff "$topic: tsv $id [dict get $r check] parameter text" "'$re'" "'[dict get $r param]'"
                }
            }
            if {!$hit} { diff "$topic: tsv $id $chkg" "a row saying '$re'" "no row" }
        }
    }
    foreach topic [dict keys $topics] {
        if {![dict exists $conds $topic]} { diff "Conditions made explicit: '$topic'" "no such topic" "spec_check.tcl checks it" bench }
    }
}

# ------------------------------------------------------------------- c) blocks and planted faults
# The blocks of the specification: those its PEX_<BLOCK> rows name (PEX_REF -> ref, ...).
proc speccheck::md_blocks {mdrows} {
    set out {}
    foreach id [dict keys $mdrows] {
        if {[regexp {^PEX_([A-Z0-9]+)$} $id -> b]} { lappend out [string tolower $b] }
    }
    return $out
}

# Every block and planted fault of the specification: dict blocks {b ...} faults {{kind block text} ...}
# unknown {text ...} (fault rows fault_kinds does not know).
proc speccheck::required {md} {
    variable fault_kinds
    set tables [md_tables $md]
    set blocks [md_blocks [md_rows $tables]]
    set faults {}
    set unknown {}
    foreach t $tables {
        lassign $t section header body
        if {[lindex $header 0] ne "fault"} continue
        foreach cells $body {
            set text [lindex $cells 0]
            set hit 0
            foreach fk $fault_kinds {
                lassign $fk re kinds
                if {![regexp -nocase $re $text]} continue
                incr hit
                foreach k $kinds {
                    lassign $k kind b
                    foreach blk [expr {$b eq "*" ? $blocks : [list $b]}] { lappend faults [list $kind $blk $text] }
                }
            }
            if {!$hit} { lappend unknown $text }
        }
    }
    return [dict create blocks $blocks faults $faults unknown $unknown]
}

# Default md: the specification beside the project.
proc speccheck::required_default {} {
    variable md_path
    return [required [flow::read_file $md_path]]
}

proc speccheck::fault_checks {md} {
    set req [required $md]
    if {![llength [dict get $req blocks]]} { diff "blocks of the specification" "PEX_<BLOCK> rows" "none read" md }
    foreach u [dict get $req unknown] { diff "planted fault '$u'" "a kind in speccheck::fault_kinds" "none: this fault has no test yet" }
    set n [llength [dict get $req faults]]
    if {$n} { ok "planted faults of the md: $n over blocks [dict get $req blocks] ([join [lsort -unique [lmap f [dict get $req faults] {lindex $f 0}]] {, }])" }
}

# ------------------------------------------------------------------------------------------- main
proc speccheck::main {argv} {
    variable md_path
    variable tsv_path
    variable passed
    variable failed
    parse_args $argv
    set md [flow::read_file $md_path]
    set tsv [read_tsv $tsv_path]
    puts "spec-check: md $md_path, tsv $tsv_path"
    variable plans [read_plans]
    set mdrows [compare_rows $md $tsv]
    bench_checks $md $mdrows $tsv $plans
    fault_checks $md
    puts "$passed passed, $failed failed"
    return [expr {$failed ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # a Tcl error is a flow error (exit 2), never a difference
    if {[catch {speccheck::main $argv} rc opts]} {
        puts stderr "error: spec_check: $rc\n[dict get $opts -errorinfo]"
        exit 2
    }
    exit $rc
}
