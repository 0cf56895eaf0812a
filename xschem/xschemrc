# rapid-ports xschem setup

# Stop early without a PDK
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}

# Load the kit setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist each cell as its own subckt
set netlist_type spice
set top_is_subckt 1
set lvs_netlist 1

# Keep the X prefix, because the kit devices are subcircuits
set spiceprefix 1

# Keep undo in memory and drop the kit's bespice port. Parallel runs started in
# the same second pick the same temporary names, and every run would open a socket.
set undo_type memory
set bespice_listen_port {}
