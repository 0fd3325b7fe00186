# Magic's flat netlist of build/layout/ewa_core.gds, with the settings that signoff's own extraction uses
# and distributed junctions
drc off
crashbackups stop
gds read build/layout/ewa_core.gds
load ewa_core
select top cell
expand

# flatten into a cell that takes the core's name, so the netlist's .subckt is ewa_core
flatten ewa_core_flat
load ewa_core_flat
cellname delete ewa_core
cellname rename ewa_core_flat ewa_core
if {[cellname list self] ne "ewa_core"} {
    error "the flattened core was not renamed"
}

# every label of the core is one of its ports
port makeall

file mkdir build/layout/magic
cd build/layout/magic
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
# Each device gets its own junction areas (-d). Left to itself, ext2spice gives a node's
# whole diffusion to one device and counts the end dummies' shared diffusion twice.
ext2spice -d -o ewa_core.spice
quit -noprompt
