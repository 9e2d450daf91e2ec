CULVR counter_tspc gate edges against the clock phase

.param fclk=1.8g
.param period={1/fclk}
.param t_open=8n
.param window=16n
.param shift=0

* Supplies
Vcount vdd12 0 {vdd12}
Vdrive vdrv 0 {vdd12}

* Clock through a kit-sized inverter, as from cml2cmos
Vclk clk_src 0 PULSE(0 {vdd12} {shift} 40p 40p {period/2-40p} {period})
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
let worst = 0
let lowest = 255
let highest = 0
foreach shift 0 46e-12 93e-12 139e-12 185e-12 231e-12 278e-12 324e-12 370e-12 417e-12 463e-12 509e-12
  alterparam shift = $shift

  * Slide the clock under fixed gate edges, 12 steps a period
  reset
  tran 5p 28n 0 11p

  * Decode the count from the last sample
  let last = length(time) - 1
  let half = 0.5 * v(vdd12)[last]
  let count = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    let count = count + weight * (v(count$bit)[last] gt half)
    let weight = weight * 2
  end
  let miss = abs(count - 1.8e9 * 16e-9)
  if miss gt worst
    let worst = miss
  end
  if count lt lowest
    let lowest = count
  end
  if count gt highest
    let highest = count
  end
end
echo count_low = $&lowest
echo count_high = $&highest
echo error_max = $&worst
.endc

.end
