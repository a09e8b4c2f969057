# Sequencer onto sky130_fd_sc_hd, written as a SPICE subcircuit of kit cells,
# with the list of those cells that the sign-off configuration includes.
# Run from the project root: yosys -c flow/synth_sequencer.tcl

yosys -import
source [file join [file dirname [info script]] spice_netlist.tcl]

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set library $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
foreach path [list $liberty $library/spice/sky130_fd_sc_hd.spice] {
    if {![file readable $path]} {
        puts stderr "error: $path not found; set PDK_ROOT to the folder holding sky130A"
        exit 1
    }
}
file mkdir build/sequencer

# SYNTHESIS
read_liberty -lib $liberty
read_slang rtl/pg_sequencer.sv
synth -top pg_sequencer -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdlybuf*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
stat -liberty $liberty
check -assert
write_verilog -noattr build/sequencer/pg_sequencer.v
write_json build/sequencer/pg_sequencer.json

# SPICE
set handle [open build/sequencer/pg_sequencer.json r]
set json_text [read $handle]
close $handle
set ports {vdd vss clk rst_n cmpa cmpb
    inta trka trk0a trk1a rsta deca movea rd0a rd1a lata
    intb trkb trk0b trk1b rstb decb moveb rd0b rd1b latb hit}
set subckts [spice_netlist::read_subckts $library/spice/sky130_fd_sc_hd.spice]
set handle [open build/pg_sequencer.spice w]
puts $handle "* pg_sequencer mapped to sky130_fd_sc_hd; written by flow/synth_sequencer.tcl"
puts -nonewline $handle [spice_netlist::write $json_text pg_sequencer $subckts $ports]
close $handle

# SIGNOFF CELLS
# signoff/pecgate.toml includes this list, so that every bench runs each kit
# cell as its extracted layout, with junction areas and internal wiring, which
# the kit's SPICE library lacks
set handle [open build/sequencer/cells.toml w]
puts $handle "# kit cells of the mapped pg_sequencer; written by flow/synth_sequencer.tcl"
puts -nonewline $handle [spice_netlist::cell_entries $json_text pg_sequencer \
    {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}]
close $handle
