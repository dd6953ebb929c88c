review_switch reversal switch resistance in the parked state
* Device figures need the schematic's names: run with --schematic.
.param vtune_v=0.8571 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1

* both plates at rest
op
let ron_x_ohm = 1/@m.xdut.xcore.xsxa.msky130_fd_pr__nfet_01v8[gds]
let ron_vss_ohm = 1/@m.xdut.xcore.xsgb.msky130_fd_pr__nfet_01v8[gds]
print ron_x_ohm
print ron_vss_ohm
.endc
.end
