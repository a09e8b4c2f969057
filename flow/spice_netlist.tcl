# Yosys JSON netlist of kit cells to a SPICE subcircuit

package require json

namespace eval spice_netlist {
    variable supply_nets {VPWR vdd VPB vdd VGND vss VNB vss}
    # kit cell outputs, which may be left open
    variable output_pins {X Y Q Q_N HI LO COUT SUM GCLK}
}

# .subckt port lists of a cell library, as a dict cell -> ports
proc spice_netlist::read_subckts {path} {
    if {![file readable $path]} {
        error "cell library $path not readable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    set subckts [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set subckts $name $ports
        }
    }
    if {[dict size $subckts] == 0} {
        error "no .subckt in $path"
    }
    return $subckts
}

# net name of each bit: a port's name first, then the shortest public name
proc spice_netlist::bit_names {module} {
    set names [dict create]
    dict for {port info} [dict get $module ports] {
        set bits [dict get $info bits]
        if {[llength $bits] != 1} {
            error "port $port is [llength $bits] bits wide; only single-bit ports are written"
        }
        dict set names [lindex $bits 0] $port
    }
    dict for {net info} [dict get $module netnames] {
        if {[dict exists $info hide_name] && [dict get $info hide_name]} continue
        set bits [dict get $info bits]
        for {set index 0} {$index < [llength $bits]} {incr index} {
            set bit [lindex $bits $index]
            if {![string is integer -strict $bit]} continue
            set name [string map {. _ \[ _ \] {} \\ {} $ _ : _} $net]
            if {[llength $bits] > 1} {append name _$index}
            if {![dict exists $names $bit] || ([string length $name] < [string length [dict get $names $bit]] && ![dict exists [dict get $module ports] [dict get $names $bit]])} {
                dict set names $bit $name
            }
        }
    }
    return $names
}

proc spice_netlist::net {names bit} {
    # yosys numbers nets from 2, so 0 and 1 are always the constants
    if {$bit eq "0"} {return vss}
    if {$bit eq "1"} {return vdd}
    if {$bit eq "x" || $bit eq "z"} {
        error "undriven constant '$bit' in the netlist"
    }
    if {[dict exists $names $bit]} {
        return [dict get $names $bit]
    }
    return net$bit
}

# module top of a Yosys JSON netlist, as a dict
proc spice_netlist::module {json_text top} {
    if {[catch {::json::json2dict $json_text} design]} {
        error "netlist is not valid JSON: $design"
    }
    if {![dict exists $design modules $top]} {
        error "module $top not in the netlist"
    }
    return [dict get $design modules $top]
}

# SPICE text of module top, its ports first as given in port_order
proc spice_netlist::write {json_text top subckts port_order} {
    variable supply_nets
    variable output_pins
    set module [module $json_text $top]
    set names [bit_names $module]
    foreach port $port_order {
        if {$port ni {vdd vss} && ![dict exists $module ports $port]} {
            error "port $port not in module $top"
        }
    }
    dict for {port info} [dict get $module ports] {
        if {$port ni $port_order} {
            error "port $port of $top missing from the port order"
        }
    }
    set lines [list ".subckt $top [join $port_order]"]
    set count 0
    dict for {instance cell} [dict get $module cells] {
        set type [dict get $cell type]
        if {![dict exists $subckts $type]} {
            error "cell $type of $instance not in the cell library"
        }
        incr count
        set connections [dict get $cell connections]
        set nets {}
        foreach pin [dict get $subckts $type] {
            if {[dict exists $supply_nets $pin]} {
                lappend nets [dict get $supply_nets $pin]
            } elseif {[dict exists $connections $pin]} {
                lappend nets [net $names [lindex [dict get $connections $pin] 0]]
            } elseif {$pin in $output_pins} {
                lappend nets open_X${count}_$pin
            } else {
                error "pin $pin of $instance ($type) is not connected"
            }
        }
        lappend lines "X$count [join $nets] $type"
    }
    lappend lines ".ends $top"
    return "[join $lines \n]\n"
}

# [[cell]] entries of a signoff configuration, one for each kit cell type that
# module top uses, sorted: each is simulated as the kit's layout, extracted
# with junction areas and wiring capacitance (parasitics "c"), and matched
# against the kit's SPICE at schematic
proc spice_netlist::cell_entries {json_text top schematic} {
    set types {}
    dict for {instance cell} [dict get [module $json_text $top] cells] {
        set type [dict get $cell type]
        if {![regexp {^[A-Za-z0-9_]+$} $type]} {
            error "cell type '$type' of $instance is not a kit cell name"
        }
        if {$type ni $types} {lappend types $type}
    }
    if {[llength $types] == 0} {
        error "module $top has no cells"
    }
    set text ""
    foreach type [lsort $types] {
        append text "\n\[\[cell\]\]\nname = \"$type\"\nparasitics = \"c\"\nschematic = \"$schematic\"\n"
    }
    return $text
}
