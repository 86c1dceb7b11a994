cmp supply current
* ============================================================================
* cmp_idle.sp  Supply current of the comparator, idle and strobing
* ============================================================================

* ---------------------------------------------------------------- supply and bias
Vdd   vdd    0      {vdd}
Ib    ib     0      10u

* ---------------------------------------------------------------- strobe
* One strobe sets the latch, the strobe stays low from 61 to 600 ns, and then
* runs at 10 MHz as in a conversion.
Vstb  stb_s  0      pwl(0n 0 20n 0 21n {vdd} 60n {vdd} 61n 0 600n 0 601n {vdd} 650n {vdd} 651n 0
+ 700n 0 701n {vdd} 750n {vdd} 751n 0 800n 0 801n {vdd} 850n {vdd} 851n 0
+ 900n 0 901n {vdd} 950n {vdd} 951n 0 1000n 0 1001n {vdd} 1050n {vdd} 1051n 0
+ 1100n 0 1101n {vdd} 1150n {vdd} 1151n 0 1200n 0 1201n {vdd} 1250n {vdd} 1251n 0
+ 1300n 0 1301n {vdd} 1350n {vdd} 1351n 0 1400n 0 1401n {vdd} 1450n {vdd} 1451n 0
+ 1500n 0 1501n {vdd} 1550n {vdd} 1551n 0 )
Rstb  stb_s  stb    100

* ---------------------------------------------------------------- inputs
* inp moves by 2 mV each period, so that out toggles while strobing.
Vp    inp_s  0      pwl(0n 0.861 600n 0.861 660n 0.861 661n 0.859 760n 0.859 761n 0.861
+ 860n 0.861 861n 0.859 960n 0.859 961n 0.861 1060n 0.861 1061n 0.859 1160n 0.859 1161n 0.861
+ 1260n 0.861 1261n 0.859 1360n 0.859 1361n 0.861 1460n 0.861 1461n 0.859 )
Rp    inp_s  inp    200
Vn    inn_s  0      0.86
Rn    inn_s  inn    200

* ---------------------------------------------------------------- device
Xdut  inp inn stb out ib vdd 0  cmp
Cout  out    0      10f

* ---------------------------------------------------------------- supply current in uA
Bsense isense 0     v = -i(Vdd) * 1e6

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save ib isense
tran 10p 1600n 0 20p

* own share, beyond the 10 uA that the bias block sinks through ib
meas tran idle_ua avg v(isense) from=300n to=600n
meas tran strobing_ua avg v(isense) from=600n to=1600n
meas tran ib_v find v(ib) at=500n
let own_idle_ua = idle_ua - 10
echo "own_idle_ua = $&own_idle_ua"
.endc
.end
