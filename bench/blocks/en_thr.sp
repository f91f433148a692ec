* en_thr: ldo_en thresholds, currents and discharge resistance at vin 1.6, 2.4 and 3.3 V
.include kit.inc
.include @ROOT@/circuit/ldo_en.sp
.option reltol=1e-4 method=gear rshunt=1e12 trtol=1
VIN vin 0 1.8
VEN ens 0 PWL(0 0 1m 1.2 2m 0)
REN ens en 1k
XEN vin 0 en ib pb nb vg vout on off ldo_en
* bias nodes held up from their own supply, so that vin carries only the block's current
VB vb 0 1.8
RIB vb ib 1meg
RPB vb pb 1meg
RNB vb nb 1meg
CVG vg 0 50p
VO vout 0 0.1
.control
set num_threads=1
* supplies in tenths of a volt, so that the figure names hold no dot
foreach t 16 24 33
  let v = $t/10
  alter VIN dc=$&v
  alter VB dc=$&v

  * thresholds where on crosses vin/2
  tran 1u 2m 0 1u
  let half = v/2
  meas tran rise find v(en) when v(on)=$&half rise=1
  meas tran fall find v(en) when v(on)=$&half fall=1
  let hyst = (rise - fall)*1e3
  echo "en_rise_v_v$t = $&rise"
  echo "en_fall_v_v$t = $&fall"
  echo "en_hyst_mv_v$t = $&hyst"

  * vin current disabled and enabled, en pin current at 3.3 V, discharge at 0.1 V
  alter VEN dc=0
  op
  let ioff = -i(VIN)*1e9
  let rdis = -0.1/i(VO)
  echo "ivin_disabled_na_v$t = $&ioff"
  echo "rdischarge_ohm_v$t = $&rdis"
  alter VEN dc=$&v
  op
  let ion = -i(VIN)*1e9
  echo "ivin_enabled_na_v$t = $&ion"
  alter VEN dc=3.3
  op
  let ien = -i(VEN)*1e9
  echo "ien_3v3_na_v$t = $&ien"
end
.endc
.end
