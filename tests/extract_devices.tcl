# Extracts LSF_CELL from LSF_MAGDIR into the current folder, flat
addpath $env(LSF_MAGDIR)
load $env(LSF_CELL)
extract path .
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o $env(LSF_CELL).spice
exit 0
