Clock generator timing, gating and supply current

* supply through the package
vsup vs 0 {vdd}
rsup vs vsr 1
lsup vsr vdd 1n

* 50 MHz clock, rising edges at 10 ns + k 20 ns
vclk clks 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rclk clks clk 50

* enable: runs, then steps and pulses inside CLK high and CLK low
ven ens 0 pwl(0 0
+ 22n 0 22.15n {vdd}
+ 111n {vdd} 111.15n 0
+ 139n 0 139.15n {vdd}
+ 185n {vdd} 185.15n 0
+ 209n 0 209.15n {vdd}
+ 215n {vdd} 215.15n 0
+ 222n 0 222.15n {vdd} 227n {vdd} 227.15n 0
+ 233n 0 233.15n {vdd} 237n {vdd} 237.15n 0
+ 248n 0 248.15n {vdd}
+ 273n {vdd} 273.15n 0 277n 0 277.15n {vdd}
+ 309n {vdd} 309.15n 0)
ren ens en 50

xdut vdd 0 clk en pha phb cka ckb ckc clkgen

* cp_drv and salatch inputs
cpha pha 0 50f
cphb phb 0 50f
ccka cka 0 50f
cckb ckb 0 50f
cckc ckc 0 20f

.tran 10p 400n

.control
set num_threads=1
save v(vs) v(clk) v(pha) v(phb) v(cka) v(ckb) v(ckc) i(vsup)
run

let vd = v(vs)[0]
let half = vd/2
let lo = 0.1*vd
let hi = 0.9*vd
let failed = 0

* check each measure by presetting a marker
let tclk_r = -1
let tphb_f = -1
let tcka_r = -1
let tckb_f = -1
let tpha_r = -1
let tclk_f = -1
let tpha_f = -1
let tcka_f = -1
let tckb_r = -1
let tphb_r = -1
let tckc_r = -1
let tckc_f = -1
meas tran tclk_r when v(clk)=$&half rise=1 td=49n
meas tran tphb_f when v(phb)=$&half fall=1 td=49n
meas tran tcka_r when v(cka)=$&half rise=1 td=49n
meas tran tckb_f when v(ckb)=$&half fall=1 td=49n
meas tran tpha_r when v(pha)=$&half rise=1 td=49n
meas tran tclk_f when v(clk)=$&half fall=1 td=59n
meas tran tpha_f when v(pha)=$&half fall=1 td=59n
meas tran tcka_f when v(cka)=$&half fall=1 td=59n
meas tran tckb_r when v(ckb)=$&half rise=1 td=59n
meas tran tphb_r when v(phb)=$&half rise=1 td=59n
meas tran tckc_r when v(ckc)=$&half rise=1 td=59n
meas tran tckc_f when v(ckc)=$&half fall=1 td=49n
let stamps = vector(12)
let stamps[0] = tclk_r
let stamps[1] = tphb_f
let stamps[2] = tcka_r
let stamps[3] = tckb_f
let stamps[4] = tpha_r
let stamps[5] = tclk_f
let stamps[6] = tpha_f
let stamps[7] = tcka_f
let stamps[8] = tckb_r
let stamps[9] = tphb_r
let stamps[10] = tckc_r
let stamps[11] = tckc_f
let failed = failed + length(stamps) - mean(stamps gt 0)*length(stamps)

* dead times at both PCLK edges
let d1 = (min(tcka_r, tckb_f) - tphb_f)*1e9
let d2 = (tpha_r - max(tcka_r, tckb_f))*1e9
let d3 = (min(tcka_f, tckb_r) - tpha_f)*1e9
let d4 = (tphb_r - max(tcka_f, tckb_r))*1e9
let dead_min_ns = min(min(d1, d2), min(d3, d4))
let dead_max_ns = max(max(d1, d2), max(d3, d4))
let delay_ns = (tcka_r - tclk_r)*1e9
let ck_skew_ps = max(abs(tcka_r - tckb_f), abs(tcka_f - tckb_r))*1e12
let ckc_rise_ns = (tckc_r - tclk_f)*1e9
let ckc_fall_ns = (tckc_f - tclk_r)*1e9

* edge times, 10 to 90 percent
let edges = vector(8)
let edges = edges - 1
meas tran e0 trig v(pha) val=$&lo rise=1 td=49n targ v(pha) val=$&hi rise=1 td=49n
meas tran e1 trig v(pha) val=$&hi fall=1 td=59n targ v(pha) val=$&lo fall=1 td=59n
meas tran e2 trig v(phb) val=$&lo rise=1 td=59n targ v(phb) val=$&hi rise=1 td=59n
meas tran e3 trig v(phb) val=$&hi fall=1 td=49n targ v(phb) val=$&lo fall=1 td=49n
meas tran e4 trig v(cka) val=$&lo rise=1 td=49n targ v(cka) val=$&hi rise=1 td=49n
meas tran e5 trig v(cka) val=$&hi fall=1 td=59n targ v(cka) val=$&lo fall=1 td=59n
meas tran e6 trig v(ckb) val=$&lo rise=1 td=59n targ v(ckb) val=$&hi rise=1 td=59n
meas tran e7 trig v(ckb) val=$&hi fall=1 td=49n targ v(ckb) val=$&lo fall=1 td=49n
let edges[0] = e0
let edges[1] = e1
let edges[2] = e2
let edges[3] = e3
let edges[4] = e4
let edges[5] = e5
let edges[6] = e6
let edges[7] = e7
let failed = failed + length(edges) - mean(edges gt 0)*length(edges)
let edge_max_ps = vecmax(edges)*1e12
let edge_min_ps = vecmin(edges)*1e12

* supply current, running (4 cycles) and gated off (4 cycles)
let iclk_run_ua = -1
let iclk_idle_ua = -1
meas tran irun avg i(vsup) from=30n to=110n
meas tran iidle avg i(vsup) from=320n to=400n
let iclk_run_ua = -irun*1e6
let iclk_idle_ua = -iidle*1e6

* runts: a rise through 20 percent without 80 percent, or a fall through 80 without 20
let runts = 0
let n = length(v(pha))
let a20 = v(pha) gt 0.2*vd
let a80 = v(pha) gt 0.8*vd
let pha_pulses = mean(a80[1,n-1] gt a80[0,n-2])*(n-1)
let runts = runts + mean(a20[1,n-1] gt a20[0,n-2])*(n-1) - pha_pulses
let runts = runts + mean(a80[1,n-1] lt a80[0,n-2])*(n-1) - mean(a20[1,n-1] lt a20[0,n-2])*(n-1)
let a20 = v(phb) gt 0.2*vd
let a80 = v(phb) gt 0.8*vd
let phb_pulses = mean(a20[1,n-1] lt a20[0,n-2])*(n-1)
let runts = runts + mean(a20[1,n-1] gt a20[0,n-2])*(n-1) - mean(a80[1,n-1] gt a80[0,n-2])*(n-1)
let runts = runts + mean(a80[1,n-1] lt a80[0,n-2])*(n-1) - phb_pulses
let a20 = v(cka) gt 0.2*vd
let a80 = v(cka) gt 0.8*vd
let cka_pulses = mean(a80[1,n-1] gt a80[0,n-2])*(n-1)
let runts = runts + mean(a20[1,n-1] gt a20[0,n-2])*(n-1) - cka_pulses
let runts = runts + mean(a80[1,n-1] lt a80[0,n-2])*(n-1) - mean(a20[1,n-1] lt a20[0,n-2])*(n-1)
let a20 = v(ckb) gt 0.2*vd
let a80 = v(ckb) gt 0.8*vd
let ckb_pulses = mean(a20[1,n-1] lt a20[0,n-2])*(n-1)
let runts = runts + mean(a20[1,n-1] gt a20[0,n-2])*(n-1) - mean(a80[1,n-1] gt a80[0,n-2])*(n-1)
let runts = runts + mean(a80[1,n-1] lt a80[0,n-2])*(n-1) - ckb_pulses

* round the sums, which mean() leaves a few ulp off
let runts = floor(runts + 0.5)
let pha_pulses = floor(pha_pulses + 0.5)
let phb_pulses = floor(phb_pulses + 0.5)
let cka_pulses = floor(cka_pulses + 0.5)
let ckb_pulses = floor(ckb_pulses + 0.5)
let failed = floor(failed + 0.5)

* the enable pattern lets exactly 11 PCLK pulses through
let pulses_missing = abs(pha_pulses - 11) + abs(phb_pulses - 11) + abs(cka_pulses - 11) + abs(ckb_pulses - 11)

* rest state while gated off, inside two idle stretches
let rest_errors = 0
meas tran rpha find v(pha) at=145n
meas tran rphb find v(phb) at=145n
meas tran rcka find v(cka) at=145n
meas tran rckb find v(ckb) at=145n
let rest_errors = rest_errors + (rpha gt lo) + (rphb lt hi) + (rcka gt lo) + (rckb lt hi)
meas tran spha find v(pha) at=395n
meas tran sphb find v(phb) at=395n
meas tran scka find v(cka) at=395n
meas tran sckb find v(ckb) at=395n
let rest_errors = rest_errors + (spha gt lo) + (sphb lt hi) + (scka gt lo) + (sckb lt hi)

echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "dead_rise_ph_ck_ns = $&d1"
echo "dead_rise_ck_ph_ns = $&d2"
echo "dead_fall_ph_ck_ns = $&d3"
echo "dead_fall_ck_ph_ns = $&d4"
echo "delay_ns = $&delay_ns"
echo "ck_skew_ps = $&ck_skew_ps"
echo "ckc_rise_ns = $&ckc_rise_ns"
echo "ckc_fall_ns = $&ckc_fall_ns"
echo "edge_max_ps = $&edge_max_ps"
echo "edge_min_ps = $&edge_min_ps"
echo "iclk_run_ua = $&iclk_run_ua"
echo "iclk_idle_ua = $&iclk_idle_ua"
echo "runts = $&runts"
echo "pha_pulses = $&pha_pulses"
echo "pulses_missing = $&pulses_missing"
echo "rest_errors = $&rest_errors"
echo "meas_failed = $&failed"
.endc

.end
