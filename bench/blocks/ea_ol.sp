ea_ol: ldo_ea open loop at vdd and at vin 1.4 V
.include kit.inc
.include @ROOT@/circuit/ldo_ea.sp
.param v1t=0.6

* ideal supply and reference, shared by four copies of the amplifier
Vin vin 0 'vdd'
Vref vref 0 0.4
Vt vt 0 'v1t'

* copy a: gain, phase and iq with an 80 kohm source and 3 pF
* vmeas reads the amplifier supply and the 1 uA bias
Vmeas vin vina 0
Ibiasa vina ibiasa 1u
* next-stage loads on nb and pb, outside iq
Xnla nbla nba 0 0 sg13_hv_nmos w=4u l=2u ng=4
Vnla nbla 0 0.6
Xpla pbla pba vin vin sg13_hv_pmos w=8u l=2u ng=4
Vpla pbla 0 0.6
* soft-start input at the top of its ramp, above vref
VSSR ssr 0 1.0
Xea vina 0 vref fba v1a cfna ibiasa pba nba ssr ldo_ea
Cla v1a 0 3p
* v1 is held at v1t by a slow servo that moves fb against vref by at most 0.1 V. its 1 ohm and
* 1e9 F filter is closed at dc and open far below 1 Hz, so ac and noise see the open loop.
Bea ea 0 V = 0.1*tanh(20*(v(v1a)-v(vt)))
Rsa ea fa 1
Csa fa 0 1e9
Efba fbxa vref fa 0 -1
Vac fbsa fbxa dc 0 ac 1
Rtha fbsa fba 80k

* copy n: noise and gain with a 1 ohm source
Ibiasn vin ibiasn 1u
Xen vin 0 vref fbn v1n cfnn ibiasn pbn nbn ssr ldo_ea
Cln v1n 0 3p
Ben en 0 V = 0.1*tanh(20*(v(v1n)-v(vt)))
Rsn en fn 1
Csn fn 0 1e9
Efbn fbxn vref fn 0 -1
Vacn fbsn fbxn dc 0 ac 1
Rthn fbsn fbn 1

* copy r: output resistance and capacitance at v1
Ibiasr vin ibiasr 1u
Xer vin 0 vref fbr v1r cfnr ibiasr pbr nbr ssr ldo_ea
Clr v1r 0 3p
Ber er 0 V = 0.1*tanh(20*(v(v1r)-v(vt)))
Rsr er fr 1
Csr fr 0 1e9
Efbr fbxr vref fr 0 -1
Rthr fbxr fbr 80k
Iv1r 0 v1r dc 0 ac 1

* copy c: cfn node with v1 held at v1t and fb at vref
Ibiasc vin ibiasc 1u
Xec vin 0 vref vref v1c cfnc ibiasc pbc nbc ssr ldo_ea
Vfix v1c vt 0
Icfn 0 cfnc dc 0 ac 1

.control
set num_threads=1
foreach k 0 1
  if $k = 1
    alter vin dc=1.4
    set sf = "_1v4"
  else
    set sf = ""
  end

  * operating point, copy a
  op
  let vinv = v(vin)
  echo "vin$sf = $&vinv"
  let iq = i(vmeas)*1e6
  echo "iq_ua$sf = $&iq"
  let iea = (i(vmeas) - 1e-6 - @n.xea.xmpb.nsg13_hv_pmos[ids])*1e6
  echo "iea_ua$sf = $&iea"
  let itail = @n.xea.xmt.nsg13_hv_pmos[ids]*1e6
  echo "itail_ua$sf = $&itail"
  let ib = @n.xea.xm4b.nsg13_hv_nmos[ids]*1e6
  echo "ibranch_ua$sf = $&ib"
  let gm1 = @n.xea.xm1b.nsg13_hv_pmos[gm]*1e6
  echo "gm1_us$sf = $&gm1"
  set gm1v = "$&gm1"
  let gmid1 = @n.xea.xm1b.nsg13_hv_pmos[gm]/@n.xea.xm1b.nsg13_hv_pmos[ids]
  echo "gmid1$sf = $&gmid1"
  let gm4b = @n.xea.xm4b.nsg13_hv_nmos[gm]*1e6
  echo "gm4b_us$sf = $&gm4b"
  let cfb = @n.xea.xm1a.nsg13_hv_pmos[cgg]*1e12
  echo "c_fb_pf$sf = $&cfb"
  let vcs = v(xea.cs)
  echo "v_cs$sf = $&vcs"
  let vtl = v(vin)-v(xea.cs)
  echo "v_tail$sf = $&vtl"
  let vcfn = v(cfna)
  echo "v_cfn$sf = $&vcfn"
  let vpb = v(pba)
  echo "v_pb$sf = $&vpb"
  let vnb = v(nba)
  echo "v_nb$sf = $&vnb"
  let vos = (v(fba)-v(vref))*1e3
  let inbu = -i(vnla)/4*1e6
  echo "nb_unit_ua$sf = $&inbu"
  let ipbu = i(vpla)/4*1e6
  echo "pb_unit_ua$sf = $&ipbu"
  echo "vid_mv$sf = $&vos"
  * smallest vds - vdsat (psp vsat) over the amplifier
  let sm = vector(21)
  let sm[0] = @n.xea.xmt.nsg13_hv_pmos[vsat]
  let sm[1] = @n.xea.xm1a.nsg13_hv_pmos[vsat]
  let sm[2] = @n.xea.xm1b.nsg13_hv_pmos[vsat]
  let sm[3] = @n.xea.xm3a.nsg13_hv_nmos[vsat]
  let sm[4] = @n.xea.xm3b.nsg13_hv_nmos[vsat]
  let sm[5] = @n.xea.xm4a.nsg13_hv_nmos[vsat]
  let sm[6] = @n.xea.xm4b.nsg13_hv_nmos[vsat]
  let sm[7] = @n.xea.xm5a.nsg13_hv_pmos[vsat]
  let sm[8] = @n.xea.xm5b.nsg13_hv_pmos[vsat]
  let sm[9] = @n.xea.xm6a.nsg13_hv_pmos[vsat]
  let sm[10] = @n.xea.xm6b.nsg13_hv_pmos[vsat]
  let sm[11] = @n.xea.xmpb.nsg13_hv_pmos[vsat]
  let sm[12] = @n.xea.xmnp.nsg13_hv_nmos[vsat]
  let sm[13] = @n.xea.xmpt.nsg13_hv_pmos[vsat]
  let sm[14] = @n.xea.xmnt.nsg13_hv_nmos[vsat]
  let sm[15] = @n.xea.xmps.nsg13_hv_pmos[vsat]
  let sm[16] = @n.xea.xmns.nsg13_hv_nmos[vsat]
  let sm[17] = @n.xea.xmpc.nsg13_hv_pmos[vsat]
  let sm[18] = @n.xea.xmcn.nsg13_hv_nmos[vsat]
  let sm[19] = @n.xea.xmnc.nsg13_hv_nmos[vsat]
  let sm[20] = @n.xea.xmcp.nsg13_hv_pmos[vsat]
  let mn = vecmin(sm)
  echo "sat_margin_min_v$sf = $&mn"

  * one ac run for all copies
  * meas names carry the pass suffix, so no result is left over from the first pass
  ac dec 20 0.01 1e10
  * copy a
  meas ac a0_db$sf find vdb(v1a) at=1
  let a0 = vdb(v1a)[0]
  meas ac f3db_hz$sf when vdb(v1a)=a0-3
  meas ac ugf_hz$sf when vdb(v1a)=0
  let pha = 180/pi*cph(v(v1a))
  meas ac phase_ugf_deg$sf find pha at=ugf_hz$sf
  let pm = 180 + phase_ugf_deg$sf
  * sign check, v1 rises with fb so the phase at 1 Hz is near 0 and not 180 degrees
  meas ac phase_1hz_deg$sf find pha at=1
  echo "pm_3p_deg$sf = $&pm"
  * copy n
  meas ac ugf_1ohm_hz$sf when vdb(v1n)=0
  let phn = 180/pi*cph(v(v1n))
  meas ac phase_ugf_1ohm_deg$sf find phn at=ugf_1ohm_hz$sf
  let pmn = 180 + phase_ugf_1ohm_deg$sf
  echo "pm_3p_1ohm_deg$sf = $&pmn"
  * copy r, 3 pF load subtracted
  meas ac rout_ohm$sf find vm(v1r) at=0.01
  let yv1 = imag(1/v(v1r))
  meas ac im_y_v1_1mhz$sf find yv1 at=1e6
  let cv1 = (im_y_v1_1mhz$sf/(2*pi*1e6) - 3e-12)*1e12
  echo "c_v1_pf$sf = $&cv1"
  let gmrdb = 20*log10($gm1v*1e-6*rout_ohm$sf)
  echo "gm1_rout_db$sf = $&gmrdb"
  * copy c, pole where the current gain from cfn to v1 falls 3 dB
  let ai = mag(i(vfix))
  let ai0 = ai[0]
  meas ac fp_cfn_hz$sf when ai=ai0/sqrt(2)
  let gcfn = 1/mag(v(cfnc))[0]*1e6
  echo "g_cfn_us$sf = $&gcfn"
  let ccfn = gcfn/(2*pi*fp_cfn_hz$sf)*1e6
  echo "c_cfn_pf$sf = $&ccfn"

  * input-referred noise, copy n
  noise v(v1n) vacn dec 10 1 1e6 1
  setplot previous
  let vn10 = inoise_spectrum[10]*1e9
  let vn1k = inoise_spectrum[30]*1e9
  let vn100k = inoise_spectrum[50]*1e9
  * 10 points a decade from 1 Hz put 10 Hz, 1 kHz and 100 kHz on indices 10, 30 and 50
  let fchk = frequency[10]*frequency[30]*frequency[50]
  let gridok = abs(fchk/1e9 - 1) lt 1e-6
  echo "noise_grid_ok$sf = $&gridok"
  echo "vn_in_10hz_nv$sf = $&vn10"
  echo "vn_in_1khz_nv$sf = $&vn1k"
  echo "vn_in_100khz_nv$sf = $&vn100k"
  noise v(v1n) vacn dec 20 10 1e5 1
  let vni = inoise_total*1e6
  let vno = 3*vni
  echo "vn_in_uvrms$sf = $&vni"
  echo "vn_out_x3_uvrms$sf = $&vno"

  * dc gain against v1, servo target swept
  dc vt 0.1 3.3 0.005
  let vid = v(fba)-v(vref)
  let dvid = deriv(vid)
  let gdc = deriv(v(v1a))*dvid/(dvid*dvid + 1e-30)
  let vv = v(v1a)
  let trk = abs(v(v1a)-v(vt))
  let n = length(gdc)
  let i = 0
  let lo = 10
  let hi = -10
  let gmin = 1e12
  * only points where the servo is inside its 0.1 V limit
  while i < n
    if trk[i] < 0.005
      if gdc[i] >= 1000
        if vv[i] < lo
          let lo = vv[i]
        end
        if vv[i] > hi
          let hi = vv[i]
        end
      end
      if vv[i] >= 0.45
        if vv[i] <= 0.9
          if gdc[i] < gmin
            let gmin = gdc[i]
          end
        end
      end
    end
    let i = i + 1
  end
  let gmindb = 20*log10(gmin)
  let v1min = vecmin(vv)
  let v1max = vecmax(vv)
  echo "v1_min_v$sf = $&v1min"
  echo "v1_max_v$sf = $&v1max"
  echo "v1_gain60_lo_v$sf = $&lo"
  echo "v1_gain60_hi_v$sf = $&hi"
  echo "gain_min_045_09_db$sf = $&gmindb"
  destroy all
end
.endc
.end
