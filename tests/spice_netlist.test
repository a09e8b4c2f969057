package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/flow/spice_netlist.tcl

proc case_text {name} {
    set handle [open $::root/tests/cases/$name r]
    set text [read $handle]
    close $handle
    return $text
}

set cells [spice_netlist::read_subckts $root/tests/cases/two_cells.spice]
set json [case_text two_cells.json]
set order {vdd vss a b y}

# KNOWN ANSWER
test subckt-ports "port lists follow the .subckt lines, continuations joined" -body {
    list [dict get $cells sky130_fd_sc_hd__inv_1] [dict get $cells sky130_fd_sc_hd__nand2_1]
} -result {{A VGND VNB VPB VPWR Y} {A B VGND VNB VPB VPWR Y}}

test netlist-text "pins in the kit's order, supplies and names mapped" -body {
    spice_netlist::write $json chain $cells $order
} -result {.subckt chain vdd vss a b y
X1 a b vss vss vdd vdd both sky130_fd_sc_hd__nand2_1
X2 both vss vss vdd vdd y sky130_fd_sc_hd__inv_1
X3 vss vss vdd vdd net6 open_X3_LO sky130_fd_sc_hd__conb_1
X4 net6 vss vss vss vdd vdd spare sky130_fd_sc_hd__nand2_1
.ends chain
}

test swapped-inputs "a swapped connection shows in the line" -body {
    set swapped [string map {{"A": [2], "B": [3]} {"A": [3], "B": [2]}} $json]
    lindex [split [spice_netlist::write $swapped chain $cells $order] \n] 1
} -result {X1 b a vss vss vdd vdd both sky130_fd_sc_hd__nand2_1}

# BAD INPUT
test garbled-json "a cut JSON file fails" -body {
    spice_netlist::write [string range $json 0 200] chain $cells $order
} -returnCodes error -match glob -result {netlist is not valid JSON*}

test missing-module "a wrong top fails" -body {
    spice_netlist::write $json nothere $cells $order
} -returnCodes error -result {module nothere not in the netlist}

test missing-cell "a cell absent from the library fails" -body {
    spice_netlist::write $json chain [dict remove $cells sky130_fd_sc_hd__inv_1] $order
} -returnCodes error -match glob -result {cell sky130_fd_sc_hd__inv_1 of * not in the cell library}

test open-input "an input pin left open fails" -body {
    set open [string map {{"A": [4], "Y": [5]} {"Y": [5]}} $json]
    spice_netlist::write $open chain $cells $order
} -returnCodes error -match glob -result {pin A of * is not connected}

test port-order "a port missing from the order fails" -body {
    spice_netlist::write $json chain $cells {vdd vss a y}
} -returnCodes error -result {port b of chain missing from the port order}

test undriven-constant "an x bit fails" -body {
    spice_netlist::write [string map {{"B": ["0"]} {"B": ["x"]}} $json] chain $cells $order
} -returnCodes error -result {undriven constant 'x' in the netlist}

test missing-library "an unreadable cell library fails" -body {
    spice_netlist::read_subckts $root/tests/cases/nothere.spice
} -returnCodes error -match glob -result {cell library * not readable}

test empty-library "a library with no .subckt fails" -body {
    spice_netlist::read_subckts $root/tests/cases/two_cells.json
} -returnCodes error -match glob -result {no .subckt in *}

# CELL LIST FOR THE SIGN-OFF CONFIGURATION
test cell-entries "one entry a cell type, sorted, repeats dropped" -body {
    spice_netlist::cell_entries $json chain kit.spice
} -result {
[[cell]]
name = "sky130_fd_sc_hd__conb_1"
parasitics = "c"
schematic = "kit.spice"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
parasitics = "c"
schematic = "kit.spice"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
parasitics = "c"
schematic = "kit.spice"
}

test cell-entries-garbled "a cut JSON file gives no cell list" -body {
    spice_netlist::cell_entries [string range $json 0 200] chain kit.spice
} -returnCodes error -match glob -result {netlist is not valid JSON*}

test cell-entries-module "a wrong top gives no cell list" -body {
    spice_netlist::cell_entries $json nothere kit.spice
} -returnCodes error -result {module nothere not in the netlist}

test cell-entries-name "a cell type that is no plain name fails" -body {
    spice_netlist::cell_entries [string map {sky130_fd_sc_hd__inv_1 {$_NOT_}} $json] chain kit.spice
} -returnCodes error -match glob -result {cell type '$_NOT_' of * is not a kit cell name}

cleanupTests
