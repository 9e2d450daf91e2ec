CULVR ldo regulation at 2, 4 and 6 mA

* Supplies and controls
Vdd vdd18 0 {vdd}
Ven en 0 {vdd12}

* Bandgap and regulator
X1 vdd18 0 en 0 vref vrefp vpreset vbcml ib_ring ib_ldo bandgap
X2 vdd18 0 en vref ib_ldo vring ldo
XMr ib_ring ib_ring vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=1

* Ring load: mirrored nMOS sink and decoupling
Iref vdd18 nref 40u
XMref nref nref 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XMload vring nref 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=50
XCring vring 0 cap_cmim w=50u l=50u m=5

.control
op
let probe = v(vdd18)
set vnom = "$&probe"
let probe = probe - 0.02
set vlow = "$&probe"

* Sweep load at nominal and at low supply
alter iref = 40u
alter vdd = $vnom
op
let probe = v(vring)
set vring_2ma = "$&probe"
alter vdd = $vlow
op
let probe = v(vring)
set vring_2ma_low = "$&probe"
alter iref = 80u
alter vdd = $vnom
op
let probe = v(vring)
set vring_4ma = "$&probe"
let probe = v(vref)
set vref_nom = "$&probe"
alter vdd = $vlow
op
let probe = v(vring)
set vring_4ma_low = "$&probe"
let probe = v(vref)
set vref_low = "$&probe"
alter iref = 120u
alter vdd = $vnom
op
let probe = v(vring)
set vring_6ma = "$&probe"
alter vdd = $vlow
op
let probe = v(vring)
set vring_6ma_low = "$&probe"

* Report regulation
let vring_v = $vring_4ma
let vring_2ma = $vring_2ma
let vring_6ma = $vring_6ma
let vring_low_v = $vring_6ma_low
let dropout_v = $vlow - vring_low_v
let load_reg_mv_per_ma = abs(vring_6ma - vring_2ma) / 4 * 1e3
let line_reg_mv_per_v = abs(vring_v - $vring_4ma_low) / 0.02 * 1e3
let vref_line_mv_per_v = abs($vref_nom - $vref_low) / 0.02 * 1e3
echo "vring_2ma_v = $vring_2ma"
echo "vring_6ma_v = $vring_6ma"
echo "vring_v = $&vring_v"
echo "vring_low_v = $&vring_low_v"
echo "dropout_v = $&dropout_v"
echo "load_reg_mv_per_ma = $&load_reg_mv_per_ma"
echo "line_reg_mv_per_v = $&line_reg_mv_per_v"
echo "vref_line_mv_per_v = $&vref_line_mv_per_v"
.endc
.end
