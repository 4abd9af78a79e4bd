# Extract the kit's standard cells that ctrl uses, with their junctions and wiring capacitance
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# run in the output folder, since ext2spice reads the .ext files from there
foreach cell $::env(CELLS) {
    load $cell
    select top cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.spice
}
quit -noprompt
