* wave: swing, third harmonic and start-up at the calibrated code and the code above
.include cells/kainic_vco.spice
.include benches/fixture.spice
.include benches/sweep_sources.spice

* Supplies and tuning
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vtune_source tune_in 0 dc 0.2

* Device under test
xbench vdd vlogic tune_in en_b d3_b d2_b d1_b d0_b lp ln outp outn fdiv en d3 d2 d1 d0 bench_kainic

.control
set wr_singlescale
set wr_vecnames
option interp

* Sweep at vtune 0.2 V
save lp ln d3 d2 d1 d0 vdd
tran 10p 850n
let supply = v(vdd)[0]
let vd = v(lp) - v(ln)
let b3 = v(d3)
let b2 = v(d2)
let b1 = v(d1)
let b0 = v(d0)
wrdata wave_sweep.txt vd b3 b2 b1 b0

* Frequency of each code over the last 20 ns of its 50 ns
* The log lines carry these frequencies to the post script, which applies
* the calibration rule to them and fails if the codes chosen below differ.
let lead = 50e-9
let dwell = 50e-9
let freq = vector(16)
let k = 0
while k < 16
  let from = lead + (k + 1) * dwell - 21e-9
  meas tran first when vd=0 rise=1 td=$&from
  meas tran last when vd=0 rise=37 td=$&from
  let frequency = 36 / (last - first)
  let freq[k] = frequency
  echo sweep code $&k frequency $&frequency
  let k = k + 1
end

* Pick the calibrated codes
let high = -1
let k = 0
while k < 16
  if high < 0
    if freq[k] >= 1.952e9
      let high = k
    end
  end
  let k = k + 1
end
if high < 0
  let high = 15
  let k = 0
  while k < 16
    if freq[k] > freq[high]
      let high = k
    end
    let k = k + 1
  end
end
let low = -1
if high >= 1
  if freq[high - 1] > 1.92e9
    let low = high - 1
  end
end
let chosen = vector(3)
let chosen[0] = low
let chosen[1] = high
let chosen[2] = high + 1
print freq chosen

* Keep the loop state in the constants plot, which every later plot sees
setplot const
let codes = tran1.chosen
let supply = tran1.supply

* Start each code from enable at both tuning ends
save lp ln xbench.xvco.xnic0.dp xbench.xvco.xnic1.dp xbench.xvco.xnic3.dp xbench.xvco.xnic7.dp xbench.xvco.s0p xbench.xvco.s1p xbench.xvco.s2p xbench.xvco.s3p
let run = 0
let slot = 0
while slot < 3
  let code = codes[slot]
  if code >= 0
    if code <= 15
      let bit = code - 2 * floor(code / 2)
      let level = supply * (1 - bit)
      alter @vd0[pulse] = [ $&level $&level 0 1n 1n 1u 2u ]
      let bit = floor(code / 2) - 2 * floor(code / 4)
      let level = supply * (1 - bit)
      alter @vd1[pulse] = [ $&level $&level 0 1n 1n 1u 2u ]
      let bit = floor(code / 4) - 2 * floor(code / 8)
      let level = supply * (1 - bit)
      alter @vd2[pulse] = [ $&level $&level 0 1n 1n 1u 2u ]
      let bit = floor(code / 8)
      let level = supply * (1 - bit)
      alter @vd3[pulse] = [ $&level $&level 0 1n 1n 1u 2u ]
      let pass = 0
      while pass < 2
        let tune = 0.2 + 1.4 * pass
        alter vtune_source dc = $&tune
        let run = run + 1
        tran 10p 100n
        let vd = v(lp) - v(ln)
        let codev = 0 * time + code
        let tunev = 0 * time + tune
        let m1_0 = v(xbench.xvco.xnic0.dp) - v(xbench.xvco.s0p)
        let m1_1 = v(xbench.xvco.xnic1.dp) - v(xbench.xvco.s1p)
        let m1_2 = v(xbench.xvco.xnic3.dp) - v(xbench.xvco.s2p)
        let m1_3 = v(xbench.xvco.xnic7.dp) - v(xbench.xvco.s3p)
        let tail_0 = v(xbench.xvco.s0p)
        let tail_1 = v(xbench.xvco.s1p)
        let tail_2 = v(xbench.xvco.s2p)
        let tail_3 = v(xbench.xvco.s3p)
        wrdata wave_run_{$&run}.txt vd codev tunev m1_0 m1_1 m1_2 m1_3 tail_0 tail_1 tail_2 tail_3
        let pass = pass + 1
      end
    end
  end
  let slot = slot + 1
end
.endc
.end
