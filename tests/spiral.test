package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval spiral {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model [file join $root spice spiral.lib]
    variable cases [file join $root tests cases]
    variable sizes [file join $root layout osc2g4.sizes]
    variable gds [file join $root build gds osc2g4.gds]
    variable length_script [file join $root layout spiral_length.py]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        spiral_test.[pid]]
    variable runs 0

    variable mu0 1.25663706e-6
    variable eps0 8.85418782e-12
    variable pi 3.14159265358979
    variable frequency 2.44e9
    variable tc_tm2 3.8e-3
    variable tc_tm1 3.7e-3
    variable rho_substrate 0.5
    variable er_substrate 11.9
}

# size file
proc spiral::read_sizes {path} {
    if {![file isfile $path]} {
        error "size file not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> key value] || ![string is double -strict $value]} {
            error "$path line $number: expected 'key value', read '$line'"
        }
        dict set sizes $key $value
    }
    return $sizes
}

proc spiral::geometry {sizes} {
    set geometry [dict create]
    foreach {name key} {w spiral_w s spiral_s d spiral_d n spiral_turns} {
        if {![dict exists $sizes $key]} {
            error "size file has no $key"
        }
        dict set geometry $name [dict get $sizes $key]
    }
    if {![string is integer -strict [dict get $geometry n]]} {
        error "spiral_turns must be an integer, read [dict get $geometry n]"
    }
    return $geometry
}

proc spiral::current_geometry {} {
    variable sizes
    return [geometry [read_sizes $sizes]]
}

# kit layer stack
proc spiral::read_itf {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]
    if {![file isfile $path]} {
        error "layer stack not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set layers {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^\}]*)\}} $line -> kind name body]} {
            set fields [dict create kind $kind name $name]
            foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*([^\s\}]+)} $body] {
                dict set fields $key $value
            }
            lappend layers $fields
        }
    }
    return $layers
}

proc spiral::layer_index {layers name} {
    set index 0
    foreach layer $layers {
        if {[dict get $layer name] eq $name && [dict get $layer kind] ne "DIELECTRIC"} {
            return $index
        }
        incr index
    }
    error "layer $name not in the layer stack"
}

proc spiral::oxide_below {layers index {stop end}} {
    set sum 0.0
    foreach layer [lrange $layers [expr {$index + 1}] $stop] {
        if {[dict get $layer kind] eq "DIELECTRIC"} {
            set sum [expr {$sum + [dict get $layer THICKNESS]/[dict get $layer ER]}]
        }
    }
    return [expr {$sum*1e-6}]
}

proc spiral::stack {} {
    set layers [read_itf]
    set tm2 [layer_index $layers TopMetal2]
    set tm1 [layer_index $layers TopMetal1]
    set via [layer_index $layers TopVia2]
    set thick_tm1 [expr {[dict get [lindex $layers $tm1] THICKNESS]*1e-6}]
    set er_between [dict get [lindex $layers [expr {$tm1 - 1}]] ER]
    return [dict create \
        sheet_tm2 [dict get [lindex $layers $tm2] RPSQ] \
        thick_tm2 [expr {[dict get [lindex $layers $tm2] THICKNESS]*1e-6}] \
        sheet_tm1 [dict get [lindex $layers $tm1] RPSQ] \
        thick_tm1 $thick_tm1 \
        via [dict get [lindex $layers $via] RPV] \
        oxide_tm2 [oxide_below $layers $tm2] \
        oxide_tm1 [oxide_below $layers $tm1] \
        oxide_between [expr {[oxide_below $layers $tm2 [expr {$tm1 - 1}]] - $thick_tm1/$er_between}]]
}

# drawn geometry of the pcell, in metres
proc spiral::drawn {geometry} {
    variable pi
    dict with geometry {}
    set grid 0.01
    set root2 [expr {sqrt(2.0)}]
    set cross [expr {$w/$root2 + $s/2.0 + 0.4143*$s}]
    if {$n > 2} {
        set least [expr {(2*$cross + 2*$s + 4*$w)*(1 + $root2)}]
        set lead_x [expr {$cross + 2*$grid + $s + 1.5*$w}]
    } elseif {$n == 2} {
        set least [expr {2*($cross + 2*$grid + $w)*(1 + $root2) + $grid}]
        set lead_x [expr {($w + $s)/2.0}]
    } else {
        set least [expr {($s + 2*$w)*(1 + $root2) + 4*$grid}]
        set lead_x [expr {($w + $s)/2.0}]
    }
    set inner [expr {max($d, $least)}]
    set pitch [expr {$s + $w + $grid}]
    set octagons 0.0
    for {set turn 0} {$turn < $n} {incr turn} {
        set octagons [expr {$octagons + 8*tan($pi/8)*($inner + 2*$turn*$pitch + $w)}]
    }
    set jog [expr {($root2 - 1)*($w + $s)}]
    set bridge [expr {2*($cross + 2*$grid) + $w + $jog}]
    set lead [expr {($n - 1)*($w + $s) + 31 + $w/2.0}]
    set winding [expr {$octagons + 2*($n - 1)*$jog - 2*$lead_x}]
    if {$n > 1} {
        set tm1 [expr {($n - 1)*$bridge + 2*$lead}]
        set tm2 [expr {$winding - ($n - 1)*$bridge}]
        set arrays [expr {2*$n}]
    } else {
        set tm1 0.0
        set tm2 [expr {$winding + 2*$lead}]
        set arrays 0
    }
    set vias [expr {int(floor(($w + 0.06)/1.96))**2}]
    return [dict create w [expr {$w*1e-6}] n $n \
        inner [expr {$inner*1e-6}] \
        outer [expr {($inner + 2*($n - 1)*$pitch + 2*$w)*1e-6}] \
        tm2 [expr {$tm2*1e-6}] tm1 [expr {$tm1*1e-6}] \
        arrays $arrays vias_per_array $vias]
}

# hand calculations
proc spiral::wheeler {drawn} {
    variable mu0
    dict with drawn {}
    set average [expr {($inner + $outer)/2}]
    set fill [expr {($outer - $inner)/($outer + $inner)}]
    return [expr {2.25*$mu0*$n*$n*$average/(1 + 3.55*$fill)}]
}

proc spiral::current_sheet {drawn} {
    variable mu0
    dict with drawn {}
    set average [expr {($inner + $outer)/2}]
    set fill [expr {($outer - $inner)/($outer + $inner)}]
    return [expr {$mu0*$n*$n*$average*1.07/2*(log(2.29/$fill) + 0.19*$fill*$fill)}]
}

proc spiral::skin_factor {resistivity thickness frequency} {
    variable mu0
    variable pi
    set depth [expr {sqrt($resistivity/($pi*$frequency*$mu0))}]
    set u [expr {$thickness/$depth}]
    return [expr {$u/(1 - exp(-$u))}]
}

proc spiral::resistance {drawn stack temperature frequency} {
    variable tc_tm2
    variable tc_tm1
    dict with stack {}
    set hot2 [expr {1 + $tc_tm2*($temperature - 27)}]
    set hot1 [expr {1 + $tc_tm1*($temperature - 27)}]
    set r2 [expr {$sheet_tm2*$hot2*[dict get $drawn tm2]/[dict get $drawn w]}]
    set r1 [expr {$sheet_tm1*$hot1*[dict get $drawn tm1]/[dict get $drawn w]}]
    set rv [expr {[dict get $drawn arrays] ? [dict get $drawn arrays]*$via/[dict get $drawn vias_per_array] : 0.0}]
    if {$frequency > 0} {
        set r2 [expr {$r2*[skin_factor [expr {$sheet_tm2*$thick_tm2*$hot2}] $thick_tm2 $frequency]}]
        set r1 [expr {$r1*[skin_factor [expr {$sheet_tm1*$thick_tm1*$hot1}] $thick_tm1 $frequency]}]
    }
    return [expr {$r2 + $r1 + $rv}]
}

# Yue and Wong's Q with one end grounded
proc spiral::closed_form_q {drawn stack} {
    variable eps0
    variable pi
    variable frequency
    variable rho_substrate
    variable er_substrate
    dict with stack {}
    set omega [expr {2*$pi*$frequency}]
    set ls [wheeler $drawn]
    set rs [resistance $drawn $stack 27 $frequency]
    set w [dict get $drawn w]
    set cox [expr {$eps0*([dict get $drawn tm2]*$w/$oxide_tm2 + [dict get $drawn tm1]*$w/$oxide_tm1)/2}]
    set rsi [expr {$rho_substrate/[dict get $drawn outer]}]
    set csi [expr {$er_substrate*$eps0*[dict get $drawn outer]}]
    set cs [expr {3*([dict get $drawn n] - 1)*$w*$w*$eps0/$oxide_between}]
    set rp [expr {1/($omega**2*$cox**2*$rsi) + $rsi*($cox + $csi)**2/$cox**2}]
    set cp [expr {$cox*(1 + $omega**2*($cox + $csi)*$csi*$rsi**2)/(1 + $omega**2*($cox + $csi)**2*$rsi**2)}]
    set ratio [expr {$omega*$ls/$rs}]
    return [expr {$ratio*$rp/($rp + ($ratio**2 + 1)*$rs)
        *(1 - $rs**2*($cs + $cp)/$ls - $omega**2*$ls*($cs + $cp))}]
}

# ngspice runs
proc spiral::run_ngspice {deck} {
    variable scratch
    variable runs
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $scratch run[incr runs]]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder deck.cir] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.cir 2>@1} output]
    cd $here
    set complaints {}
    foreach line [split $output \n] {
        if {[regexp -nocase {error|warning|ignored|interrupted|singular|not a valid|unknown|fatal|undefined} $line]} {
            lappend complaints [string trim $line]
        }
    }
    if {$failed} {
        error "ngspice failed in $folder: [join [lrange $complaints 0 5] {; }]"
    }
    if {[llength $complaints]} {
        error "ngspice reported trouble in $folder: [join [lrange $complaints 0 5] {; }]"
    }
    return $output
}

proc spiral::results {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice printed no value for $name"
        }
    }
    return $found
}

proc spiral::instance {geometry nodes} {
    dict with geometry {}
    return "x1 $nodes inductor2 w=[expr {$w*1e-6}] s=[expr {$s*1e-6}] d=[expr {$d*1e-6}] nr_r=$n"
}

proc spiral::deck {model temperature circuit control} {
    return [join [list "spiral testbench" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" \
        ".include $model" \
        ".temp $temperature" \
        $circuit \
        ".control" \
        "set num_threads=1" \
        $control \
        ".endc" \
        ".end"] \n]
}

# LA driven, LB shorted through a meter, so the shunt branch at LB carries
# nothing and the underpass capacitance is printed and taken off.
proc spiral::series_branch {geometry temperature {model ""}} {
    variable frequency
    variable pi
    if {$model eq ""} {
        set model $spiral::model
    }
    set circuit [join [list "vdrive la 0 dc 1 ac 1" "vmeter lb 0 dc 0" \
        [instance $geometry "la lb 0"]] \n]
    set control [join [list "op" "let rdc = 1/i(vmeter)" "print rdc" \
        "ac lin 1 $frequency $frequency" \
        "let yr = real(i(vmeter))" "let yi = imag(i(vmeter))" \
        "let cs = @c.x1.cunderpass\[capacitance\]" "print yr yi cs"] \n]
    set values [results [run_ngspice [deck $model $temperature $circuit $control]] {rdc yr yi cs}]
    dict with values {}
    set omega [expr {2*$pi*$frequency}]
    set yi [expr {$yi - $omega*$cs}]
    set magnitude [expr {$yr*$yr + $yi*$yi}]
    return [dict create rdc $rdc r [expr {$yr/$magnitude}] l [expr {-$yi/$magnitude/$omega}]]
}

proc spiral::quality {geometry temperature} {
    variable frequency
    set circuit [join [list "vdrive lb 0 dc 0 ac 1" [instance $geometry "0 lb 0"]] \n]
    set control [join [list "ac lin 1 $frequency $frequency" \
        "let z = -1/i(vdrive)" "let q = imag(z)/real(z)" "print q"] \n]
    return [dict get [results [run_ngspice [deck $spiral::model $temperature $circuit $control]] q] q]
}

proc spiral::relative {a b} {
    return [expr {abs($a - $b)/abs($b)}]
}

# model against hand resistance, at DC for frequency 0
proc spiral::temperature_check {temperature frequency tolerance {model ""}} {
    set geometry [current_geometry]
    set hand [resistance [drawn $geometry] [stack] $temperature $frequency]
    set values [series_branch $geometry $temperature $model]
    set value [dict get $values [expr {$frequency > 0 ? "r" : "rdc"}]]
    if {[relative $value $hand] < $tolerance} {
        return ok
    }
    return "model [format %.4f $value] Ohm, hand [format %.4f $hand] Ohm"
}

# gds measurement
proc spiral::measure_gds {path} {
    variable length_script
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set klayout_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    if {[catch {exec env KLAYOUT_PATH=$klayout_path klayout -zz -rd gds=$path -r $length_script 2>@1} output]} {
        error "spiral_length failed: $output"
    }
    return [results $output {width length_topmetal2 length_topmetal1 length via_arrays vias}]
}

# KLayout takes about two seconds to start, so every synthetic GDS is written
# in one run the first time a test asks for one.
namespace eval spiral {
    variable synthetic {
        strip {
            27 0 0 0 200 20 {}
            63 0 10 10 0 0 inductor2
            134 0 50 5 150 11 {}
        }
        narrow_long {
            27 0 0 0 300 60 {}
            63 0 10 10 0 0 inductor2
            134 0 20 5 220 11 {}
            134 0 20 30 70 40 {}
        }
        wide_long {
            27 0 0 0 300 60 {}
            63 0 10 10 0 0 inductor2
            134 0 20 5 70 11 {}
            134 0 20 30 220 40 {}
        }
        unmarked {
            134 0 0 0 100 6 {}
        }
        twice {
            27 0 0 0 100 20 {}
            63 0 10 10 0 0 inductor2
            134 0 10 5 90 11 {}
            27 0 200 0 300 20 {}
            63 0 210 10 0 0 inductor2
            134 0 210 5 290 11 {}
        }
    }
}

proc spiral::synthetic_gds {name} {
    variable scratch
    variable synthetic
    set folder [file join $scratch synthetic]
    if {![file isdirectory $folder]} {
        file mkdir $folder
        set script [file join $folder write.py]
        set channel [open $script w]
        puts $channel "import pya"
        dict for {case shapes} $synthetic {
            puts $channel "layout = pya.Layout()"
            puts $channel "layout.dbu = 0.001"
            puts $channel "top = layout.create_cell('TOP')"
            foreach {layer datatype x1 y1 x2 y2 text} $shapes {
                puts $channel "index = layout.layer($layer, $datatype)"
                if {$text eq ""} {
                    puts $channel "top.shapes(index).insert(pya.DBox($x1, $y1, $x2, $y2))"
                } else {
                    puts $channel "top.shapes(index).insert(pya.DText('$text', $x1, $y1))"
                }
            }
            puts $channel "layout.write('[file join $folder $case.gds]')"
        }
        close $channel
        if {[catch {exec klayout -zz -r $script 2>@1} output]} {
            error "could not write the synthetic GDS files: $output"
        }
    }
    return [file join $folder $name.gds]
}

proc spiral::patched_model {name patch} {
    variable scratch
    variable model
    file mkdir $scratch
    set path [file join $scratch $name.lib]
    file copy -force $model $path
    exec patch --batch --forward --quiet --no-backup-if-mismatch $path $patch
    return $path
}

proc spiral::faulty_model {name edit} {
    variable scratch
    variable model
    file mkdir $scratch
    set channel [open $model]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        lappend lines [apply [list line $edit] $line]
    }
    set path [file join $scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# the chosen spiral of doc/design_notes.rst
test spiral-sizes-1 {the size file gives the chosen spiral} -body {
    spiral::current_geometry
} -result {w 8 s 2.1 d 205.54 n 6}

test spiral-sizes-2 {a size file without spiral_turns fails} -body {
    spiral::geometry [dict create spiral_w 6 spiral_s 2.1 spiral_d 150]
} -returnCodes error -result {size file has no spiral_turns}

test spiral-sizes-3 {a garbled size file line fails} -setup {
    file mkdir $spiral::scratch
    set path [file join $spiral::scratch garbled.sizes]
    set channel [open $path w]
    puts $channel "spiral_w 6\nspiral_s two"
    close $channel
} -body {
    spiral::read_sizes $path
} -returnCodes error -match glob -result {*line 2: expected 'key value', read 'spiral_s two'}

test spiral-wheeler-1 {L at 2.44 GHz equals the modified Wheeler value within 1 %} -body {
    set geometry [spiral::current_geometry]
    set hand [spiral::wheeler [spiral::drawn $geometry]]
    set model [dict get [spiral::series_branch $geometry 27] l]
    expr {[spiral::relative $model $hand] < 0.01 ? "ok" : "model [format %.4g $model] H, hand [format %.4g $hand] H"}
} -result ok

test spiral-sheet-1 {L agrees with the current-sheet expression within 10 %} -body {
    set geometry [spiral::current_geometry]
    set sheet [spiral::current_sheet [spiral::drawn $geometry]]
    set model [dict get [spiral::series_branch $geometry 27] l]
    expr {[spiral::relative $model $sheet] < 0.10 ? "ok" : "model [format %.4g $model] H, current sheet [format %.4g $sheet] H"}
} -result ok

# TopMetal1 underpasses and TopVia2 arrays carry part of the path, so each
# layer's drawn length takes its own sheet resistance from the kit's stack.
test spiral-rdc-1 {DC resistance agrees with the length drawn in build/gds/osc2g4.gds within 5 %} -body {
    if {![file isfile $spiral::gds]} {
        error "$spiral::gds is missing, build the layout with make build first"
    }
    set geometry [spiral::current_geometry]
    set stack [spiral::stack]
    set drawn [spiral::measure_gds $spiral::gds]
    dict with drawn {}
    if {abs($width - [dict get $geometry w]) > 0.0015} {
        error "the GDS spiral is $width um wide, layout/osc2g4.sizes asks for [dict get $geometry w] um"
    }
    set layout [expr {[dict get $stack sheet_tm2]*$length_topmetal2/$width
        + [dict get $stack sheet_tm1]*$length_topmetal1/$width
        + ($via_arrays ? $via_arrays*[dict get $stack via]*$via_arrays/$vias : 0.0)}]
    set model [dict get [spiral::series_branch $geometry 27] rdc]
    expr {[spiral::relative $model $layout] < 0.05 ? "ok" : "model [format %.3f $model] Ohm, layout [format %.3f $layout] Ohm"}
} -result ok

# Both sides evaluate the same lumped network from the same equations, so
# only printed digits differ. 0.5 % still fails a model that leaves out the
# underpass capacitance, which moves Q by about 5 %.
test spiral-q-1 {Q at 2.44 GHz equals the closed-form value within 0.5 %} -body {
    set geometry [spiral::current_geometry]
    set hand [spiral::closed_form_q [spiral::drawn $geometry] [spiral::stack]]
    set model [spiral::quality $geometry 27]
    expr {[spiral::relative $model $hand] < 0.005 ? "ok" : "model [format %.4f $model], closed form [format %.4f $hand]"}
} -result ok

test spiral-hot-1 {R at 2.44 GHz and 85 C follows resistivity and skin depth within 0.5 %} -body {
    spiral::temperature_check 85 $spiral::frequency 0.005
} -result ok

test spiral-hot-2 {DC resistance at 85 C follows resistivity within 0.5 %} -body {
    spiral::temperature_check 85 0 0.005
} -result ok

test spiral-cold-1 {R at 2.44 GHz and -20 C follows resistivity and skin depth within 0.5 %} -body {
    spiral::temperature_check -20 $spiral::frequency 0.005
} -result ok

# The skin branch's quadratic is fitted at -20 C and 85 C. Between and beyond
# those points it must stay within the 0.06 % that doc/design_notes.rst gives
# for -40 C to 125 C. For the chosen spiral the expression gives 13.4405 Ohm at
# 50 C, 15.7630 Ohm at 125 C and 10.5285 Ohm at -40 C, and 7.3761, 9.0884 and
# 5.3215 Ohm at DC.
test spiral-hot-3 {R at 2.44 GHz and 50 C follows resistivity and skin depth within 0.06 %} -body {
    spiral::temperature_check 50 $spiral::frequency 0.0006
} -result ok

test spiral-hot-4 {DC resistance at 50 C follows resistivity within 0.5 %} -body {
    spiral::temperature_check 50 0 0.005
} -result ok

test spiral-hot-5 {R at 2.44 GHz and 125 C follows resistivity and skin depth within 0.06 %} -body {
    spiral::temperature_check 125 $spiral::frequency 0.0006
} -result ok

test spiral-hot-6 {DC resistance at 125 C follows resistivity within 0.5 %} -body {
    spiral::temperature_check 125 0 0.005
} -result ok

test spiral-cold-2 {R at 2.44 GHz and -40 C follows resistivity and skin depth within 0.06 %} -body {
    spiral::temperature_check -40 $spiral::frequency 0.0006
} -result ok

test spiral-cold-3 {DC resistance at -40 C follows resistivity within 0.5 %} -body {
    spiral::temperature_check -40 0 0.005
} -result ok

test spiral-analyses-1 {the model runs in .op, .ac, .tran and .sp with the kit's models} -body {
    set geometry [spiral::current_geometry]
    set circuit [join [list \
        "vdd vdd 0 dc 1.2" \
        [spiral::instance $geometry "vdd out 0"] \
        "xc out 0 cap_cmim w=20e-6 l=20e-6" \
        "xm out bias 0 0 sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2" \
        "vbias bias 0 dc 0.5" \
        "ikick 0 out dc 0 ac 1 pulse(0 100u 0 10p 10p 50p 1)" \
        [string map {x1 x2} [spiral::instance $geometry "p1 p2 0"]] \
        "vport1 p1 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 p2 0 dc 0 ac 0 portnum 2 z0 50"] \n]
    set control [join [list \
        "op" "let idd = -i(vdd)" "print idd" \
        "ac lin 1 2.44e9 2.44e9" "let zout = mag(v(out))" "print zout" \
        "tran 5p 2n" "let swing = vecmax(v(out)) - vecmin(v(out))" "print swing" \
        "sp lin 1 2.44e9 2.44e9 0" "let s21 = mag(s_2_1)" "print s21"] \n]
    set values [spiral::results [spiral::run_ngspice [spiral::deck $spiral::model 27 $circuit $control]] \
        {idd zout swing s21}]
    dict with values {}
    list [expr {$idd > 0}] [expr {$zout > 0}] [expr {$swing > 0}] [expr {$s21 > 0 && $s21 < 1}]
} -result {1 1 1 1}

test spiral-fault-1 {a truncated line in the model fails the run} -body {
    set model [spiral::faulty_model truncated {
        expr {[string match "rskin *" $line] ? "rskin series1" : $line}
    }]
    spiral::series_branch [spiral::current_geometry] 27 $model
} -returnCodes error -match glob -result {*ngspice reported trouble*not a valid resistor*}

test spiral-fault-2 {an unclosed expression in the model fails the run} -body {
    set model [spiral::faulty_model unclosed {
        string map [list "\{rdc/valid\}" "\{rdc/valid"] $line
    }]
    spiral::series_branch [spiral::current_geometry] 27 $model
} -returnCodes error -match glob -result {*ngspice failed*}

test spiral-fault-3 {a model without the TopMetal2 sheet resistance fails the run} -body {
    set model [spiral::faulty_model missing {
        expr {[string match ".param sheet_tm2 *" $line] ? "" : $line}
    }]
    spiral::series_branch [spiral::current_geometry] 27 $model
} -returnCodes error -match glob -result {*ngspice failed*sheet_tm2*}

test spiral-fault-4 {an instance without nr_r fails the run} -body {
    set geometry [spiral::current_geometry]
    set circuit [join [list "vdrive la 0 dc 1" \
        [regsub { nr_r=\S+} [spiral::instance $geometry "la 0 0"] ""]] \n]
    spiral::run_ngspice [spiral::deck $spiral::model 27 $circuit "op\nprint i(vdrive)"]
} -returnCodes error -match glob -result {*ngspice failed*}

# row S3 of doc/design_review.rst
test spiral-fault-5 {a copy of the model without temperature coefficients misses the hot and cold hand values} -body {
    set model [spiral::patched_model no_temperature [file join $spiral::cases spiral_no_temperature.patch]]
    set found {}
    foreach {temperature frequency} [list 85 $spiral::frequency 85 0 -20 $spiral::frequency] {
        set check [spiral::temperature_check $temperature $frequency 0.005 $model]
        lappend found [expr {$check eq "ok" ? "agrees at $temperature C, $frequency Hz" : "misses"}]
    }
    set found
} -result {misses misses misses}

test spiral-results-1 {a value that ngspice did not print is an error} -body {
    spiral::results "rdc = 1.0\nyr = abc\n" {rdc yr}
} -returnCodes error -result {ngspice printed no value for yr}

test spiral-length-1 {a straight strip measures its own length and width} -body {
    set path [spiral::synthetic_gds strip]
    set drawn [spiral::measure_gds $path]
    list [dict get $drawn width] [dict get $drawn length_topmetal2] [dict get $drawn via_arrays]
} -result {6.000 100.000 0}

test spiral-length-2 {the longer strip sets the width, narrow one longest} -body {
    set path [spiral::synthetic_gds narrow_long]
    dict get [spiral::measure_gds $path] width
} -result 6.000

test spiral-length-3 {the longer strip sets the width, wide one longest} -body {
    set path [spiral::synthetic_gds wide_long]
    dict get [spiral::measure_gds $path] width
} -result 10.000

test spiral-length-4 {a GDS without an inductor2 marker fails} -body {
    set path [spiral::synthetic_gds unmarked]
    spiral::measure_gds $path
} -returnCodes error -match glob -result {*expected one inductor2 marker*found 0*}

test spiral-length-5 {a GDS with two inductor2 markers fails} -body {
    set path [spiral::synthetic_gds twice]
    spiral::measure_gds $path
} -returnCodes error -match glob -result {*expected one inductor2 marker*found 2*}

test spiral-length-6 {a missing GDS fails} -body {
    spiral::measure_gds [file join $spiral::scratch absent.gds]
} -returnCodes error -match glob -result {*GDS not found*}

test spiral-length-7 {a garbled GDS fails} -setup {
    file mkdir $spiral::scratch
    set path [file join $spiral::scratch garbled.gds]
    set channel [open $path w]
    puts $channel "not a stream file"
    close $channel
} -body {
    spiral::measure_gds $path
} -returnCodes error -match glob -result {*cannot read*}

file delete -force $spiral::scratch
cleanupTests
