CULVR counter_tspc highest counting frequency

.param fclk=0.5g
.param period={1/fclk}
.param t_open=8n
.param window=32n

* Supplies
Vcount vdd12 0 {vdd12}
Vdrive vdrv 0 {vdd12}

* Clock through a kit-sized inverter, as from cml2cmos
* Delay the clock a quarter period to keep its edges off the gate edges
Vclk clk_src 0 PULSE(0 {vdd12} {period/4} 40p 40p {period/2-40p} {period})
Xdrvn clk clk_src 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xdrvp clk clk_src vdrv vdrv sg13_lv_pmos w=3u l=0.13u ng=1 m=1

* Controls from the logic
Vclear clear_src 0 PWL(0 {vdd12} 4n {vdd12} 4.05n 0)
Rclear clear_src clear 500
Vgate gate_src 0 PWL(0 0 {t_open} 0 {t_open+50p} {vdd12} {t_open+window} {vdd12} {t_open+window+50p} 0)
Rgate gate_src gate 500

Xdut vdd12 0 clk gate clear count0 count1 count2 count3 count4 count5 count6 count7 counter_tspc

* Logic inputs on every output
.subckt logic_load in vdd
Xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
Xl0 count0 vdrv logic_load
Xl1 count1 vdrv logic_load
Xl2 count2 vdrv logic_load
Xl3 count3 vdrv logic_load
Xl4 count4 vdrv logic_load
Xl5 count5 vdrv logic_load
Xl6 count6 vdrv logic_load
Xl7 count7 vdrv logic_load

.options method=trap

.control
let best = 0
let fmax = 0
let index = 0
foreach f 2.2e9 2.6e9 3.0e9 3.5e9 4.0e9
  let index = index + 1
  alterparam fclk = $f

  * Run to 4 ns after the short window closes, at 50 steps a cycle
  reset
  let step = 1 / ($f * 50)
  tran 5p 44n 0 $&step

  * Decode the count from the last sample
  let last = length(time) - 1
  let half = 0.5 * v(vdd12)[last]
  let count = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    let count = count + weight * (v(count$bit)[last] gt half)
    let weight = weight * 2
  end
  let expected = floor($f * 32e-9 + 0.5)
  let miss = abs(count - $f * 32e-9)
  meas tran idd_avg AVG i(vcount) FROM=10n TO=40n
  let idd_ua = -idd_avg * 1e6
  let clock_ghz = $f / 1e9
  echo clock_f{$&index}_ghz = $&clock_ghz
  echo count_f{$&index} = $&count
  echo expected_f{$&index} = $&expected
  echo idd_f{$&index}_ua = $&idd_ua
  rusage totiter
  if miss lt 1
    if best eq index - 1
      let best = index
      let fmax = $f / 1e9
    end
  end
end
echo f_max_ghz = $&fmax
.endc

.end
