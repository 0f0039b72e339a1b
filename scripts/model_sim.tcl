# model_sim.tcl: compiling and running model/bhandclip_dco.sv with a testbench in Icarus or Verilator,
# and the model's table (every band and code) from tests/model/table_tb.sv. Sourced by
# scripts/model_bench.tcl and tests/model/run.tcl.

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval msim {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
}

# Compile and run testbench tb (a file under tests/model) against the model with the include
# params (a generated params file), in dir. sim: icarus or verilator. Returns the run's output
# (stdout and stderr); a failed compile or a run that ends non-zero stops with one line.
proc msim::run {sim tb params dir {runargs {}}} {
    variable root
    file mkdir $dir
    set top [file rootname [file tail $tb]]
    set model [file join $root model bhandclip_dco.sv]
    set tbf [file join $root tests model $tb]
    set def "BHC_PARAMS=\"[file normalize $params]\""
    switch -- $sim {
        icarus {
            set exe [file join $dir $top.vvp]
            if {[catch {exec iverilog -g2012 -I [file join $root model] -I [file join $root rtl] -D$def -s $top -o $exe $model $tbf 2>@1} err]} {
                spice::die "iverilog failed on $tb: [lindex [split $err \n] 0]"
            }
            set rc [catch {exec vvp -n $exe {*}$runargs 2>@1} out]
        }
        verilator {
            set mdir [file join $dir obj_$top]
            if {[catch {exec verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style \
                    -I[file join $root model] -I[file join $root rtl] +define+$def --top-module $top --Mdir $mdir \
                    -o V$top $model $tbf 2>@1} err]} {
                spice::die "verilator failed on $tb: [lindex [split [string trim $err] \n] end]"
            }
            set rc [catch {exec [file join $mdir V$top] {*}$runargs 2>@1} out]
        }
        default { spice::die "unknown simulator '$sim'; valid: icarus verilator" }
    }
    spice::write_file [file join $dir $top.$sim.log] $out\n
    if {$rc && ![regexp {\$finish|finish called} $out]} { spice::die "$sim run of $tb failed: [lindex [split [string trim $out] \n] end]" }
    return $out
}

# The model's table: dict "band,code" -> f in Hz (512 entries), from table_tb in the given simulator
proc msim::table {sim params dir} {
    set out [run $sim table_tb.sv $params $dir]
    set t [dict create]
    foreach line [split $out \n] {
        if {[regexp {^table (\d) (\d+) ([0-9.eE+-]+)} $line -> b c f]} { dict set t $b,$c [expr {$f * 1e9}] }
    }
    if {[dict size $t] != 512} { spice::die "the model's table holds [dict size $t] codes, expected 512 ($sim)" }
    return $t
}

# Fine cover over all 15 coarse steps of both ranges: least of (f(c,F) - f(c,0)) / (f(c+1,0) - f(c,0))
proc msim::fine_cover {t} {
    set least 1e9
    foreach b {0 1} {
        for {set c 0} {$c < 15} {incr c} {
            set a [dict get $t $b,[expr {16 * $c}]]
            set top [dict get $t $b,[expr {16 * $c + 15}]]
            set nxt [dict get $t $b,[expr {16 * ($c + 1)}]]
            if {$nxt <= $a} { spice::die "the model's coarse step $c to [expr {$c + 1}] of band $b does not raise the frequency" }
            set least [expr {min($least, ($top - $a) / ($nxt - $a))}]
        }
    }
    return $least
}

# table.csv: band,code,f_model_ghz,f_tran_ghz (tran: dict "band,code" -> Hz, empty where none ran)
proc msim::write_csv {path t tran} {
    set lines [list "band,code,f_model_ghz,f_tran_ghz"]
    foreach b {0 1} {
        for {set c 0} {$c < 256} {incr c} {
            set ft ""
            if {[dict exists $tran $b,$c]} { set ft [format %.6f [expr {[dict get $tran $b,$c] / 1e9}]] }
            lappend lines [format "%d,0x%02X,%.6f,%s" $b $c [expr {[dict get $t $b,$c] / 1e9}] $ft]
        }
    }
    spice::write_file $path [join $lines \n]\n
}
