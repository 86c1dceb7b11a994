bias output currents and output resistance
* ============================================================================
* bias_out.sp  Bias mirror outputs at two output levels
* ============================================================================

* ---------------------------------------------------------------- sources
* A corner that sets iref overrides this default, since signoff places the
* corner's parameters after the deck.
.param iref = 10u
Vdd     vdd     0   {vdd}
Iref    vdd     iref {iref}
Vota    ota_s   0   0.6
Vhi     hi_s    0   0.6
Vlo     lo_s    0   0.6
Rota    ota_s   ibota 200
Rhi     hi_s    ibhi  200
Rlo     lo_s    iblo  200

* ---------------------------------------------------------------- device
Xdut    iref ibota ibhi iblo vdd 0  bias

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save i(Vota) i(Vhi) i(Vlo) i(Vdd)

op
let ota_0v6 = -i(vota) * 1e6
let hi_0v6  = -i(vhi) * 1e6
let lo_0v6  = -i(vlo) * 1e6
let idd     = -i(vdd) * 1e6

* margins of every device at 0.6 V
let low = 10
foreach dev xmn1 xmn1c xmn2 xmn2c xmn3 xmn3c xmn4 xmn4c xmn6 xmn7
  let vds   = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  if vds - vdsat < low
    let low = vds - vdsat
  end
end
foreach dev xmp1 xmp2
  let vds   = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  if vds - vdsat < low
    let low = vds - vdsat
  end
end

alter vota dc = 1.4
alter vhi  dc = 1.4
alter vlo  dc = 1.4
op
let ota_1v4 = -i(vota) * 1e6
let hi_1v4  = -i(vhi) * 1e6
let lo_1v4  = -i(vlo) * 1e6

* output resistance over the 0.8 V between the two levels
let rout_ota = 0.8 / abs(ota_1v4 - op1.ota_0v6)
let rout_hi  = 0.8 / abs(hi_1v4 - op1.hi_0v6)
let rout_lo  = 0.8 / abs(lo_1v4 - op1.lo_0v6)
echo "bias_ibota_ua_0v6 = $&op1.ota_0v6"
echo "bias_ibota_ua_1v4 = $&ota_1v4"
echo "bias_ibhi_ua_0v6 = $&op1.hi_0v6"
echo "bias_ibhi_ua_1v4 = $&hi_1v4"
echo "bias_iblo_ua_0v6 = $&op1.lo_0v6"
echo "bias_iblo_ua_1v4 = $&lo_1v4"
echo "bias_rout_mohm_ibota = $&rout_ota"
echo "bias_rout_mohm_ibhi = $&rout_hi"
echo "bias_rout_mohm_iblo = $&rout_lo"
echo "bias_vds_margin_min = $&op1.low"
echo "bias_idd_ua = $&op1.idd"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
