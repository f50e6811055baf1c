gds read ldo_core.gds
cellname rename ldo_core ldo_core_drawn
load ldo_core_drawn
flatten ldo_core
load ldo_core
select top cell
set order {vin vss vout vg vb isns ib_clamp enable}
set index 1
foreach name $order {
    port $name index $index
    incr index
}
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o ldo_core_merged.spice
quit -noprompt
