package require Tcl 8.6
package provide errvo::netlist 0.1

namespace eval errvo::netlist {
    namespace export cards load combine subcircuits words parameters elements breakloop meter
}

# The cards of a SPICE text: continuation lines joined, comment lines and inline
# comments dropped. Each card is a pair of its first line's number and its text.
# A deck's first line is its title and is left out.
proc errvo::netlist::cards {text {title 0}} {
    set result {}
    set number 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr number
        if {$title && $number == 1} {
            continue
        }
        regsub {;.*$|\s\$\s.*$} $line "" line
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "line $number continues a card that is not there"
            }
            lset result end 1 "[lindex $result end 1] [string trim [string range $line 1 end]]"
            continue
        }
        lappend result [list $number [string trim $line]]
    }
    return $result
}

# The words of a card. A brace or quote group, or a parenthesised argument list
# together with the word before it, counts as one word.
proc errvo::netlist::words {card} {
    set result {}
    set word ""
    set depth 0
    set quote 0
    foreach char [split $card ""] {
        if {$char eq "'"} {
            set quote [expr {!$quote}]
        } elseif {!$quote && $char in {( \{}} {
            incr depth
        } elseif {!$quote && $char in {) \}}} {
            incr depth -1
        }
        if {!$quote && $depth == 0 && [string is space $char]} {
            if {$word ne ""} {
                lappend result $word
                set word ""
            }
            continue
        }
        append word $char
    }
    if {$quote || $depth != 0} {
        error "unbalanced quote, brace or parenthesis in '$card'"
    }
    if {$word ne ""} {
        lappend result $word
    }
    return $result
}

# The names that the expressions of a card's words use, in lower case.
proc errvo::netlist::parameters {words} {
    set names {}
    foreach word $words {
        foreach {all inside} [regexp -all -inline {[\{']([^\}']*)[\}']} $word] {
            foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $inside] {
                lappend names [string tolower $name]
            }
        }
    }
    return [lsort -unique $names]
}

# The cards of a file, with each .include of a file outside the kit replaced by that
# file's cards, and .end left out. Kit files stay as .include and .lib cards.
proc errvo::netlist::load {file {seen {}}} {
    set file [file normalize $file]
    if {$file in $seen} {
        error "$file includes itself"
    }
    if {![file readable $file]} {
        error "netlist [file tail $file] is missing: $file"
    }
    set in [open $file r]
    set text [read $in]
    close $in

    set result {}
    foreach card [cards $text] {
        lassign $card number line
        set words [words $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".end"} {
            continue
        }
        if {$keyword in {.include .inc .lib}} {
            set path [Path [lindex $words 1] [file dirname $file]]
            if {$keyword ne ".lib" && ![Kit $path]} {
                if {![file readable $path]} {
                    error "[lindex $words 1], which [file tail $file] includes, is missing"
                }
                lappend result {*}[load $path [concat $seen [list $file]]]
                continue
            }
            if {[file exists $path]} {
                set line [join [lreplace $words 1 1 $path]]
            }
        }
        lappend result [list $number $line]
    }
    return $result
}

# The card lists joined into one. A subcircuit or model keeps its first definition,
# so give the list whose definitions must win first. A kit file loaded twice with the
# same card is kept once, and one loaded with two sections fails.
proc errvo::netlist::combine {args} {
    set result {}
    set defined {}
    set libraries {}
    foreach list $args {
        set skip 0
        set depth 0
        foreach card $list {
            lassign $card number line
            set words [words $line]
            set keyword [string tolower [lindex $words 0]]
            set name [string tolower [lindex $words 1]]

            if {$keyword eq ".subckt"} {
                if {$depth == 0} {
                    set skip [dict exists $defined subckt $name]
                    dict set defined subckt $name 1
                }
                incr depth
            } elseif {$keyword eq ".ends"} {
                if {$depth == 0} {
                    error "line $number: .ends without .subckt"
                }
                incr depth -1
                if {$depth == 0 && $skip} {
                    set skip 0
                    continue
                }
            } elseif {$keyword eq ".model" && $depth == 0} {
                if {[dict exists $defined model $name]} {
                    continue
                }
                dict set defined model $name 1
            } elseif {$keyword in {.lib .include .inc} && $depth == 0} {
                set path [Path [lindex $words 1] [pwd]]
                set section [string tolower [lrange $words 2 end]]
                if {[dict exists $libraries $path]} {
                    set before [dict get $libraries $path]
                    if {$before ne $section} {
                        error "[file tail $path] is loaded twice, with '$before' and '$section'"
                    }
                    continue
                }
                dict set libraries $path $section
            }
            if {!$skip} {
                lappend result $card
            }
        }
        if {$depth != 0} {
            error "a .subckt has no .ends"
        }
    }
    return $result
}

# The top-level subcircuits of a card list, as a dict of lower-case name and ports.
proc errvo::netlist::subcircuits {list} {
    set result {}
    set depth 0
    foreach card $list {
        set words [words [lindex $card 1]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$depth == 0} {
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                        break
                    }
                    lappend ports [string tolower $word]
                }
                dict set result [string tolower [lindex $words 1]] $ports
            }
            incr depth
        } elseif {$keyword eq ".ends"} {
            incr depth -1
        }
    }
    return $result
}

proc errvo::netlist::Path {word folder} {
    set path [string trim $word {"'}]
    if {[info exists ::env(PDK_ROOT)]} {
        set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $path]
    }
    return [file normalize [file join $folder $path]]
}

proc errvo::netlist::Kit {path} {
    if {![info exists ::env(PDK_ROOT)]} {
        return 0
    }
    set root [file normalize $::env(PDK_ROOT)]/
    return [string equal -length [string length $root] $root $path]
}

# The elements of a top-level subcircuit of a card list, in order, each a dict of
# name, nodes and model (lower case), card (its index in the list) and words.
# Transistors (M) have the nodes drain, gate, source and bulk, a subcircuit
# instance (X) the nodes before its subcircuit's name, and a capacitor, resistor or
# inductor may name a model after its two nodes.
proc errvo::netlist::elements {list cell} {
    set cell [string tolower $cell]
    set result {}
    set depth 0
    set inside 0
    set found 0
    set index -1
    foreach card $list {
        incr index
        set words [words [lindex $card 1]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            incr depth
            if {$depth == 1 && [string tolower [lindex $words 1]] eq $cell} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            incr depth -1
            if {$depth == 0} {
                set inside 0
            }
            continue
        }
        if {!$inside || $depth != 1 || [string index $keyword 0] eq "."} {
            continue
        }
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0 || [string match -nocase params:* $word]} {
                break
            }
            lappend plain [string tolower $word]
        }
        switch -- [string index $keyword 0] {
            x {
                set nodes [lrange $plain 0 end-1]
                set model [lindex $plain end]
            }
            m {
                set nodes [lrange $plain 0 3]
                set model [lindex $plain 4]
            }
            c - r - l {
                set nodes [lrange $plain 0 1]
                set model [lindex $plain 2]
                if {![regexp {^[a-z_][a-z0-9_]*$} $model]} {
                    set model ""
                }
            }
            default {
                set nodes [lrange $plain 0 1]
                set model ""
            }
        }
        lappend result [dict create name $keyword nodes $nodes model $model card $index words $words]
    }
    if {!$found} {
        error "the netlist defines no subcircuit $cell"
    }
    return $result
}

# The loop of a cell broken at one terminal of one device, which is found by
# connectivity and then checked against the label of the terminal's net. The rule
# is a list of keys and values:
#   models    the models of the devices that may be broken
#   kind      what the messages call such a device
#   pins      the device's terminals in node order
#   swapped   two terminals that a netlist may give in either order, or none
#   terminal  the terminal that moves to the new net
#   label     the name that the terminal's net must carry
#   on        terminals and the nets they sit on
#   through   terminals and the model of an element that joins each to the terminal's net
# Options: -name (the opened cell, which the result adds after the cards) and -net
# (the new net). Gives a dict of cards, cell, ports (the cell's, then the labelled net
# where it is no port, then the new net), label, net, device, terminal and order (the
# device's terminals in the order of its nodes).
proc errvo::netlist::breakloop {list cell rule args} {
    set options [dict create -name ${cell}_open -net break]
    foreach {option value} $args {
        if {$option ni {-name -net}} {
            error "unknown option $option of the loop break"
        }
        dict set options $option [string tolower $value]
    }
    if {[llength $rule] % 2} {
        error "the loop break's rule '$rule' is no list of keys and values"
    }
    dict for {key value} $rule {
        if {$key ni {models kind pins swapped terminal label on through}} {
            error "the loop break's rule has an unknown key $key"
        }
    }
    foreach key {models kind pins terminal label} {
        if {![dict exists $rule $key] || [dict get $rule $key] eq ""} {
            error "the loop break's rule needs $key"
        }
    }
    set rule [dict merge {swapped {} on {} through {}} $rule]
    dict with rule {}
    set models [string tolower $models]
    set pins [string tolower $pins]
    set terminal [string tolower $terminal]
    set label [string tolower $label]
    foreach pin [concat $terminal $swapped [dict keys $on] [dict keys $through]] {
        if {$pin ni $pins} {
            error "the loop break names a terminal $pin, which is none of the $kind terminals [join $pins {, }]"
        }
    }
    if {[llength $swapped] ni {0 2}} {
        error "the loop break can swap two terminals, not '$swapped'"
    }

    set cell [string tolower $cell]
    set net [dict get $options -net]
    set elements [elements $list $cell]
    set ports [dict get [subcircuits $list] $cell]
    set nets $ports
    foreach element $elements {
        lappend nets {*}[dict get $element nodes]
    }
    if {$net in $nets} {
        error "subcircuit $cell has a net $net already, so the loop break can't add it"
    }

    # the pin orders that a device's nodes may take
    set orders [list $pins]
    if {[llength $swapped]} {
        lassign [lmap pin $swapped {lsearch -exact $pins $pin}] a b
        lappend orders [lreplace [lreplace $pins $a $a [lindex $pins $b]] $b $b [lindex $pins $a]]
    }

    # devices that meet the rule, each with the node of its terminal
    set found {}
    foreach element $elements {
        if {[dict get $element model] ni $models || [llength [dict get $element nodes]] != [llength $pins]} {
            continue
        }
        foreach order $orders {
            set at {}
            foreach pin $order node [dict get $element nodes] {
                dict set at $pin $node
            }
            set target [dict get $at $terminal]
            set match 1
            dict for {pin wanted} $on {
                if {[dict get $at $pin] ne [string tolower $wanted]} {
                    set match 0
                }
            }
            dict for {pin model} $through {
                set node [dict get $at $pin]
                if {$node eq $target || ![Joined $elements $element [string tolower $model] $node $target]} {
                    set match 0
                }
            }
            if {$match} {
                lappend found [list $element [lsearch -exact $order $terminal] $target $order]
                break
            }
        }
    }
    set place "$kind $terminal on $label"
    if {![llength $found]} {
        set conditions {}
        dict for {pin wanted} $on {
            lappend conditions "its $pin on $wanted"
        }
        dict for {pin model} $through {
            lappend conditions "its $pin joined to its $terminal's net through an instance of $model"
        }
        set text "no [join $models { or }] of $cell"
        if {[llength $conditions]} {
            append text " has [join $conditions { and }]"
        }
        error "no $place in $cell: $text, so the loop has no break point"
    }
    if {[llength $found] > 1} {
        set names [lmap entry $found {dict get [lindex $entry 0] name}]
        error "[llength $found] devices of $cell ([join $names {, }]) meet the rule of the $place, so the break point is not one"
    }
    lassign [lindex $found 0] device position target order
    set name [dict get $device name]
    if {$target ne $label} {
        error "the $terminal of $name in $cell is on net '$target', not on the labelled net $label; the net needs that label"
    }

    # the opened cell: the device's terminal moves to the new net
    set words [dict get $device words]
    incr position
    set opened [dict get $options -name]
    set extra {}
    foreach name [list $label $net] {
        if {$name ni $ports} {
            lappend extra $name
        }
    }
    set result $list
    set depth 0
    set inside 0
    set index -1
    foreach card $list {
        incr index
        lassign $card number line
        set head [words $line]
        set keyword [string tolower [lindex $head 0]]
        if {$keyword eq ".subckt"} {
            incr depth
            if {$depth == 1 && [string tolower [lindex $head 1]] eq $cell} {
                set inside 1
                set rest [lrange $head [expr {2 + [llength $ports]}] end]
                lappend result [list $number [join [concat .subckt $opened $ports $extra $rest]]]
                continue
            }
        } elseif {$keyword eq ".ends"} {
            incr depth -1
            if {$inside && $depth == 0 && [llength $head] > 1} {
                set line ".ends $opened"
            }
        }
        if {!$inside} {
            continue
        }
        if {$index == [dict get $device card]} {
            set line [join [lreplace $words $position $position $net]]
        }
        lappend result [list $number $line]
        if {$depth == 0} {
            set inside 0
        }
    }
    return [dict create cards $result cell $opened ports [concat $ports $extra] label $label net $net \
        device [dict get $device name] terminal $terminal order $order]
}

# The cards with a 0 V source in series with one terminal of the device that the loop
# break's rule finds. The source sits inside the cell between the terminal, which moves
# to a new net, and the terminal's own net, so its current is the current out of the
# terminal into that net. Options: -source (the source's name) and -net (the new net).
# Gives a dict of cards, device, terminal, node (the terminal's own net), source and net.
proc errvo::netlist::meter {list cell rule terminal args} {
    set options [dict create -source vmeter -net meter]
    foreach {option value} $args {
        if {$option ni {-source -net}} {
            error "unknown option $option of the meter"
        }
        dict set options $option [string tolower $value]
    }
    set source [dict get $options -source]
    set net [dict get $options -net]
    if {[string index $source 0] ne "v"} {
        error "the meter's source $source needs a name that begins with v"
    }
    set terminal [string tolower $terminal]
    set cell [string tolower $cell]
    set found [breakloop $list $cell $rule]
    set order [dict get $found order]
    set position [lsearch -exact $order $terminal]
    if {$position < 0} {
        error "the meter names a terminal $terminal, which is none of the terminals [join $order {, }]"
    }

    # the device, and names that the cell must not have already
    set nets [dict get [subcircuits $list] $cell]
    set device {}
    foreach element [elements $list $cell] {
        lappend nets {*}[dict get $element nodes]
        if {[dict get $element name] eq $source} {
            error "subcircuit $cell has an element $source already, so the meter can't add it"
        }
        if {[dict get $element name] eq [dict get $found device]} {
            set device $element
        }
    }
    if {$net in $nets} {
        error "subcircuit $cell has a net $net already, so the meter can't add it"
    }
    set node [lindex [dict get $device nodes] $position]

    set result {}
    set index -1
    foreach card $list {
        incr index
        if {$index != [dict get $device card]} {
            lappend result $card
            continue
        }
        lassign $card number line
        set words [dict get $device words]
        lappend result [list $number [join [lreplace $words $position+1 $position+1 $net]]] \
            [list $number "$source $net $node 0"]
    }
    return [dict create cards $result device [dict get $device name] terminal $terminal node $node \
        source $source net $net]
}

# Whether an element of the model, other than the device, has both nodes among its own.
proc errvo::netlist::Joined {elements device model a b} {
    foreach element $elements {
        if {[dict get $element card] != [dict get $device card] && [dict get $element model] eq $model
                && $a in [dict get $element nodes] && $b in [dict get $element nodes]} {
            return 1
        }
    }
    return 0
}
