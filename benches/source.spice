* bench source, tuning currents and loads, shared by both fixtures

.include tuning_loads.spice

* mixer source: 2 kOhm returned through the DC block, 2 pF
vprobe src iin 0
rs src blk 2k
cblk blk 0 1u
cs src 0 2p
