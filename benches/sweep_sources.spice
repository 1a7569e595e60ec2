* Code sweep sources
* Code ascends 0 to 15, one step per dwell; the complements feed the bench
* inverters. Enable rises at 1 ns.
.param dwell=50n edge=0.2n
ven en_b 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)
vd0 d0_b 0 pulse({vdd} 0 {dwell} {edge} {edge} {dwell-edge} {2*dwell})
vd1 d1_b 0 pulse({vdd} 0 {2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vd2 d2_b 0 pulse({vdd} 0 {4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vd3 d3_b 0 pulse({vdd} 0 {8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
