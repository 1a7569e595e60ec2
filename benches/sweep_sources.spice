* Code sweep sources
* The code ascends from 0, one step every dwell after a warm-up at code 0, and
* the run ends on the last code that the deck sweeps. Enable rises at 1 ns,
* and the complements feed the bench inverters. warmup and dwell come from the
* driver (kainic/sweep.py holds their values).
.param edge=0.2n
ven en_b 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)
vd0 d0_b 0 pulse({vdd} 0 {warmup+dwell} {edge} {edge} {dwell-edge} {2*dwell})
vd1 d1_b 0 pulse({vdd} 0 {warmup+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vd2 d2_b 0 pulse({vdd} 0 {warmup+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vd3 d3_b 0 pulse({vdd} 0 {warmup+8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
