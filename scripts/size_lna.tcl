#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# size_lna.tcl  --  sizing of the inductively degenerated cascode LNA
# ------------------------------------------------------------------------------
#
# Equations from "The Design of Cascode, Shunt feedback Low Noise Amplifiers in
# 180nm Technology for WiMAX Applications", section "Calculation and analysis of
# LNAS", subsections "Degeneration Inductor L_s", "Optimal Q of Inductor",
# "Evaluation of L_g" and "To Find C_gs", eq. (3) and (6) to (9).

namespace eval size_lna {
    variable pi [expr {acos(-1.0)}]

    # published hand values
    variable paper_rs      50.0
    variable paper_omega_t 50e9
    variable paper_omega0  3.7e10
    # The paper's own arithmetic gives p = 2 * 0.9^2 / (5 * 4) = 0.081, but its
    # QL = 2.67 follows from p = 0.162, so 0.162 is taken here.
    variable p             0.162

    # option defaults
    variable defaults {
        f0_ghz     5.825
        rs_ohm     50.0
        rload_ohm  50.0
        q_ind      10.0
        cin_pf     2.5
        ld_nh      1.0
        cextra_ff  40.0
        cwire_ff   30.0
        cpad_ff    0.0
    }
    variable may_be_zero {cextra_ff cwire_ff cpad_ff}

    variable ft_names {vgs_v id_ma gm_ms cgg_ff ft_ghz rg_ohm cdd_ff}
}

# ------------------------------------------------------------------------------
# Design equations
# ------------------------------------------------------------------------------

# eq. (6), Degeneration Inductor L_s
proc size_lna::degeneration_inductance {rs omega_t} {
    expr {$rs / $omega_t}
}

# eq. (7), Optimal Q of Inductor
proc size_lna::optimal_q {p} {
    expr {sqrt(1.0 + 1.0 / $p)}
}

# eq. (8), Evaluation of L_g
proc size_lna::gate_inductance {ql rs omega0 ls} {
    expr {$ql * $rs / $omega0 - $ls}
}

# eq. (9), To Find C_gs
proc size_lna::gate_source_capacitance {omega0 lg ls} {
    expr {1.0 / ($omega0 ** 2 * ($lg + $ls))}
}

proc size_lna::inductor_loss {omega0 inductance q} {
    expr {$omega0 * $inductance / $q}
}

proc size_lna::published {} {
    variable paper_rs
    variable paper_omega_t
    variable paper_omega0
    variable p

    set ls  [degeneration_inductance $paper_rs $paper_omega_t]
    set ql  [optimal_q $p]
    set lg  [gate_inductance $ql $paper_rs $paper_omega0 $ls]
    set cgs [gate_source_capacitance $paper_omega0 $lg $ls]
    dict create ls $ls ql $ql lg $lg cgs $cgs
}

# ------------------------------------------------------------------------------
# Input match on SG13G2
# ------------------------------------------------------------------------------

proc size_lna::size_input {params ft} {
    variable p
    variable pi

    set omega0 [expr {2.0 * $pi * [dict get $params f0_ghz] * 1e9}]
    set rs     [dict get $params rs_ohm]
    set q      [dict get $params q_ind]
    set cin    [expr {[dict get $params cin_pf] * 1e-12}]
    set cextra [expr {[dict get $params cextra_ff] * 1e-15}]
    set gm     [expr {[dict get $ft gm_ms] * 1e-3}]
    set cgg    [expr {[dict get $ft cgg_ff] * 1e-15}]

    # target gate capacitance at the published QL
    set ql_target  [optimal_q $p]
    set lsum       [gate_inductance $ql_target $rs $omega0 0.0]
    set cgs_target [gate_source_capacitance $omega0 $lsum 0.0]

    # instance count of M1
    if {[dict exists $params n_m1]} {
        set count [dict get $params n_m1]
    } else {
        if {$cgs_target <= $cextra} {
            error [format "the extra gate capacitance (%.4g fF) is not below the target Cgs (%.4g fF)" \
                       [expr {$cextra * 1e15}] [expr {$cgs_target * 1e15}]]
        }
        set count [expr {int(round(($cgs_target - $cextra) / $cgg))}]
        if {$count < 1} {
            error "the target Cgs is below half an M1 instance"
        }
    }

    # The rounded array is what Lg resonates, so its own Q replaces the target
    # QL in eq. (8). This keeps the input centred at f0 whatever the rounding.
    set cg_array [expr {$count * $cgg + $cextra}]
    set ql_array [expr {1.0 / ($omega0 * $rs * $cg_array)}]
    set omega_t  [expr {$count * $gm / $cg_array}]

    # Re(1/Y11) of the instance already holds rgo, the poly resistance and the
    # NQS channel term, so R_gNQS of eq. (3) is not added again.
    set rg [expr {[dict get $ft rg_ohm] / $count}]

    # Lg + Ls is fixed by the resonance with Cgs and Cin, so the loss of the
    # pair at one Q does not depend on the split and eq. (3) solves for Ls.
    set ltotal [expr {[gate_inductance $ql_array $rs $omega0 0.0] + 1.0 / ($omega0 ** 2 * $cin)}]
    set rloss  [expr {[inductor_loss $omega0 $ltotal $q] + $rg}]
    if {$rloss >= $rs} {
        error [format "the series losses (%.4g ohm) leave nothing for omega_T Ls" $rloss]
    }
    set ls [expr {($rs - $rloss) / $omega_t}]
    set lg [expr {[gate_inductance $ql_array $rs $omega0 $ls] + 1.0 / ($omega0 ** 2 * $cin)}]
    if {$lg <= 0.0} {
        error "Lg comes out negative"
    }

    set rlg [inductor_loss $omega0 $lg $q]
    set rls [inductor_loss $omega0 $ls $q]

    dict create \
        omega0     $omega0 \
        ql_target  $ql_target \
        cgs_target $cgs_target \
        count      $count \
        cg_array   $cg_array \
        ql_array   $ql_array \
        current    [expr {$count * [dict get $ft id_ma] * 1e-3}] \
        gm         [expr {$count * $gm}] \
        omega_t    $omega_t \
        rg         $rg \
        rlg        $rlg \
        rls        $rls \
        ls         $ls \
        lg         $lg \
        cin        $cin \
        rezin      [expr {$omega_t * $ls + $rlg + $rls + $rg}]
}

# ------------------------------------------------------------------------------
# Drain tank and tapped output
# ------------------------------------------------------------------------------

# ind_q10 has exactly the admittance of L with series R for Q = 10 at omega0,
# so this parallel form holds at the band centre, where Q omega0 Ld would not.
proc size_lna::parallel_inductor {omega0 inductance q} {
    set rseries [inductor_loss $omega0 $inductance $q]
    dict create \
        rp [expr {$rseries * (1.0 + $q ** 2)}] \
        lp [expr {$inductance * (1.0 + 1.0 / $q ** 2)}]
}

# C1 in series with C2 || Rload, seen from the drain as Rp || Ceff
proc size_lna::tap_capacitors {omega0 rp ceff rload} {
    set qp [expr {$omega0 * $ceff * $rp}]
    set rseries [expr {$rp / (1.0 + $qp ** 2)}]
    set q2_squared [expr {$rload / $rseries - 1.0}]
    if {$q2_squared <= 0.0} {
        error [format "the tank cannot step %.4g ohm up to %.4g ohm with %.4g fF" \
                   $rload $rp [expr {$ceff * 1e15}]]
    }
    set q2 [expr {sqrt($q2_squared)}]
    if {$qp <= $q2} {
        error "the tap needs a negative C1, so Ld is too large"
    }
    dict create \
        c1 [expr {1.0 / ($omega0 * $rseries * ($qp - $q2))}] \
        c2 [expr {$q2 / ($omega0 * $rload)}]
}

proc size_lna::size_tank {params omega0 count cdd} {
    set ld     [expr {[dict get $params ld_nh] * 1e-9}]
    set q      [dict get $params q_ind]
    set rload  [dict get $params rload_ohm]
    set cwire  [expr {[dict get $params cwire_ff] * 1e-15}]

    set inductor [parallel_inductor $omega0 $ld $q]
    set rp       [dict get $inductor rp]
    set ctank    [expr {1.0 / ($omega0 ** 2 * [dict get $inductor lp])}]
    set cdrain   [expr {$count * $cdd + $cwire}]
    set ceff     [expr {$ctank - $cdrain}]
    if {$ceff <= 0.0} {
        error [format "the drain capacitance (%.4g fF) fills the whole tank (%.4g fF)" \
                   [expr {$cdrain * 1e15}] [expr {$ctank * 1e15}]]
    }

    set tap [tap_capacitors $omega0 $rp $ceff $rload]

    # the RFOUT pad is part of the lower tap
    set cpad [expr {[dict get $params cpad_ff] * 1e-15}]
    set c2cmim [expr {[dict get $tap c2] - $cpad}]
    if {$c2cmim <= 0.0} {
        error [format "the RFOUT pad (%.4g fF) is larger than C2 (%.4g fF)" \
                   [expr {$cpad * 1e15}] [expr {[dict get $tap c2] * 1e15}]]
    }
    dict create \
        ld     $ld \
        rp     $rp \
        ctank  $ctank \
        cdrain $cdrain \
        c1     [dict get $tap c1] \
        c2     [dict get $tap c2] \
        c2cmim $c2cmim
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc size_lna::check_number {name value allow_zero} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        error "$name is not a number: \"$value\""
    }
    if {$value < 0.0 || (!$allow_zero && $value == 0.0)} {
        error "$name must be positive: $value"
    }
    expr {double($value)}
}

proc size_lna::parse_options {arguments} {
    variable defaults
    variable may_be_zero

    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    set params $defaults
    foreach {option value} $arguments {
        if {[string index $option 0] ne "-"} {
            error "expected an option, got \"$option\""
        }
        set name [string range $option 1 end]
        if {$name eq "ft_log"} {
            dict set params ft_log $value
        } elseif {$name eq "n_m1"} {
            if {![string is integer -strict $value] || $value < 1} {
                error "n_m1 must be a positive whole count: \"$value\""
            }
            dict set params n_m1 [expr {int($value)}]
        } elseif {[dict exists $defaults $name]} {
            dict set params $name [check_number $name $value [expr {$name in $may_be_zero}]]
        } else {
            error "unknown option $option (known: -ft_log -n_m1 -[join [dict keys $defaults] { -}])"
        }
    }
    if {![dict exists $params ft_log]} {
        error "no ft log given (-ft_log path)"
    }
    return $params
}

# Reads the name = value lines of the fT bench. ngspice chatter is skipped, but
# every figure must appear exactly once with a positive number.
proc size_lna::read_ft_log {path} {
    variable ft_names
    variable pi

    if {![file isfile $path]} {
        error "ft log not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $ft_names} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "$name appears twice in $path"
        }
        dict set figures $name [check_number "$name in $path" $value 0]
    }
    foreach name $ft_names {
        if {![dict exists $figures $name]} {
            error "$name is missing from $path"
        }
    }

    # gm and Cgg must give the printed fT, to catch a stale or mixed log
    set ft [expr {[dict get $figures gm_ms] * 1e-3 / (2.0 * $pi * [dict get $figures cgg_ff] * 1e-15) * 1e-9}]
    if {abs($ft / [dict get $figures ft_ghz] - 1.0) > 0.005} {
        error [format "ft_ghz = %s in %s disagrees with gm / (2 pi cgg) = %.4g GHz" \
                   [dict get $figures ft_ghz] $path $ft]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Whole sizing
# ------------------------------------------------------------------------------

proc size_lna::size_all {params} {
    variable pi

    set paper [published]
    set ft    [read_ft_log [dict get $params ft_log]]
    set input [size_input $params $ft]
    set tank  [size_tank $params [dict get $input omega0] [dict get $input count] \
                   [expr {[dict get $ft cdd_ff] * 1e-15}]]

    # name, value in display units
    list \
        paper_ls_nh    [expr {[dict get $paper ls] * 1e9}] \
        paper_ql       [dict get $paper ql] \
        paper_lg_nh    [expr {[dict get $paper lg] * 1e9}] \
        paper_cgs_pf   [expr {[dict get $paper cgs] * 1e12}] \
        f0_ghz         [dict get $params f0_ghz] \
        ft_m1_ghz      [dict get $ft ft_ghz] \
        ql             [dict get $input ql_target] \
        cgs_pf         [expr {[dict get $input cgs_target] * 1e12}] \
        cextra_ff      [dict get $params cextra_ff] \
        n_m1           [dict get $input count] \
        cg_array_pf    [expr {[dict get $input cg_array] * 1e12}] \
        ql_array       [dict get $input ql_array] \
        vgs_v          [dict get $ft vgs_v] \
        id_ma          [expr {[dict get $input current] * 1e3}] \
        gm_ms          [expr {[dict get $input gm] * 1e3}] \
        ft_eff_ghz     [expr {[dict get $input omega_t] / (2.0 * $pi) * 1e-9}] \
        rg_ohm         [dict get $input rg] \
        rlg_ohm        [dict get $input rlg] \
        rls_ohm        [dict get $input rls] \
        ls_nh          [expr {[dict get $input ls] * 1e9}] \
        lg_nh          [expr {[dict get $input lg] * 1e9}] \
        cin_pf         [expr {[dict get $input cin] * 1e12}] \
        rezin_ohm      [dict get $input rezin] \
        ld_nh          [expr {[dict get $tank ld] * 1e9}] \
        rp_ohm         [dict get $tank rp] \
        ctank_pf       [expr {[dict get $tank ctank] * 1e12}] \
        cdrain_pf      [expr {[dict get $tank cdrain] * 1e12}] \
        c1_pf          [expr {[dict get $tank c1] * 1e12}] \
        c2_pf          [expr {[dict get $tank c2] * 1e12}] \
        c2_cmim_pf     [expr {[dict get $tank c2cmim] * 1e12}]
}

proc size_lna::main {arguments} {
    if {[catch {
        set sizes [size_all [parse_options $arguments]]
    } message]} {
        puts stderr "size_lna: $message"
        return 1
    }
    foreach {name value} $sizes {
        if {[string is integer -strict $value]} {
            puts [format "%-14s = %d" $name $value]
        } else {
            puts [format "%-14s = %.5g" $name $value]
        }
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [size_lna::main $::argv]
}
