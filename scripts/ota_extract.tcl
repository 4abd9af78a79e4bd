# Extract the drawn OTA, flattened, capacitance only, for the simulations that take it
gds read $::env(OTA_GDS)
load ota
select top cell
flatten ota_flat
load ota_flat
select top cell

# run in the output folder, since ext2spice reads the .ext files from there
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ota_flat.spice
quit -noprompt
