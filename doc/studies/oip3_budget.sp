* run from the repository root with: ngspice -b doc/studies/oip3_budget.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.options reltol=1e-5 abstol=1e-15 vntol=1e-9

.param w0={6.283185307179586*2.44g} q=10 rload=50 cdev=11f

* cdev stands for the drain capacitance of m3, so that the tank peaks near 2.44 GHz, which the ac run prints
* ld2 loss as a parallel resistance, divider from (5.3) and (5.4) solved for c2 and c1
.subckt stage rfout vdd params: ld=9.8n rs=0 amp=1m
.param rp={q*w0*ld} ceq={1/(w0*w0*ld)-cdev}
.param c2={(rp*ceq+sqrt(rp*rload*ceq*ceq-(rp-rload)/(w0*w0*rp)))/(rp-rload)}
.param c1={rp*(c2-ceq)/rload-c2}

* m3 and its bias replica
xm3 drain gate source source sg13_lv_pmos w=20u l=0.13u ng=10
xmr x x replica_source replica_source sg13_lv_pmos w=20u l=0.13u ng=10
ibias x 0 250u
.if (rs > 0)
rs vdd source {rs}
rsr vdd replica_source {rs}
.else
vs vdd source 0
vsr vdd replica_source 0
.endif

* two tones on the gate
eg gate_bias 0 x 0 1
vtone1 tone gate_bias dc 0 ac 1 sin(0 {amp} 2.435g)
vtone2 gate tone sin(0 {amp} 2.445g)

* tank and divider
ex x_ground 0 x 0 1
ld2 drain x_ground {ld}
rp drain x_ground {rp}
c2 drain rfout {c2}
c1 rfout 0 {c1}
rl rfout 0 {rload}
.ends

vdd vdd 0 1.2

* per tone, -30, -25 and -20 dBm into 50 ohm
xplan1 plan1 vdd stage ld=9.8n amp=10m
xplan2 plan2 vdd stage ld=9.8n amp=17.7828m
xplan3 plan3 vdd stage ld=9.8n amp=31.6228m
xtank1 tank1 vdd stage ld=15n amp=10m
xtank2 tank2 vdd stage ld=15n amp=17.7828m
xtank3 tank3 vdd stage ld=15n amp=31.6228m
xfix1 fix1 vdd stage ld=15n rs=100 amp=10m
xfix2 fix2 vdd stage ld=15n rs=100 amp=17.7828m
xfix3 fix3 vdd stage ld=15n rs=100 amp=31.6228m
xfixb1 fixb1 vdd stage ld=15n rs=200 amp=10m
xfixb2 fixb2 vdd stage ld=15n rs=200 amp=17.7828m
xfixb3 fixb3 vdd stage ld=15n rs=200 amp=31.6228m

* lone m3 for the dc coefficients, drain held at the replica voltage
xmref xref xref vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
iref xref 0 250u
edrain dlone 0 xref 0 1
vdlone dlone dmeas 0
vglone glone 0 0.6
xmlone dmeas glone vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10

.control
pre_set num_threads=1
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'

* operating point
op
foreach design plan tank fix fixb
  let x_v = v(x{$design}1.x)
  echo $design x_v = $&x_v
end

* dc coefficients of m3 at 250 uA
dc vglone 0.45 0.75 5m
let isd = -i(vdlone)
let gm1 = -deriv(isd)
let gm3 = -deriv(deriv(deriv(isd)))
meas dc gm_at_bias find gm1 when v(glone)=v(xref)
meas dc gm3_at_bias find gm3 when v(glone)=v(xref)
meas dc isd_at_null find isd when gm3=0 from=0.5 to=0.7
let gm_ms = 1e3*gm_at_bias
let isd_null_ua = 1e6*isd_at_null
let gate_iip3_dbm = 10*log10(10*8*gm_at_bias/abs(gm3_at_bias))
echo m3 gm_ms = $&gm_ms
echo m3 gm3_a_per_v3 = $&gm3_at_bias
echo m3 gate_iip3_dbm = $&gate_iip3_dbm
echo m3 gm3_null_ua = $&isd_null_ua

* small-signal gain and tuning
ac lin 161 2.40g 2.48g
foreach design plan tank fix fixb
  let gain = db(v({$design}1))
  let slope = deriv(gain)
  meas ac gain_db find gain at=2.44g
  meas ac fpeak when slope=0
  echo $design gain_db = $&gain_db
  echo $design fpeak_hz = $&fpeak
end

* two-tone run, window of one common period of 200 ns after 20 ns
tran 2p 220n 20n 2p

* ngspice keeps the waveform of a run that stops early, so a short run ends the deck with an error
let tend = time[length(time)-1]
if tend lt 219.99n
  echo error: the two-tone run stopped at $&tend s
  quit 1
end

linearize v(plan1) v(plan2) v(plan3) v(tank1) v(tank2) v(tank3) v(fix1) v(fix2) v(fix3) v(fixb1) v(fixb2) v(fixb3)
let last = length(time) - 2
let t = time[0,$&last]
foreach design plan tank fix fixb
  let pfund = vector(3)
  let pim3 = vector(3)
  let k = 0
  foreach level 1 2 3
    let y = v({$design}{$level})[0,$&last]
    let p = vector(4)
    let j = 0
    foreach f 2.435e9 2.445e9 2.425e9 2.455e9
      let re = 2*mean(y*cos(2*pi*$f*t))
      let im = 2*mean(y*sin(2*pi*$f*t))
      let p[j] = 10*log10((re*re+im*im)/(2*50)/1e-3)
      let j = j + 1
    end
    let pfund[k] = vecmin(p[0,1])
    let pim3[k] = vecmax(p[2,3])
    let k = k + 1
  end
  let oip3 = pfund + (pfund - pim3)/2
  let slope_fund = (pfund[1,2] - pfund[0,1])/5
  let slope_im3 = (pim3[1,2] - pim3[0,1])/5
  let oip3_least = vecmin(oip3)
  echo $design pout_dbm = $&pfund
  echo $design pim3_dbm = $&pim3
  echo $design oip3_dbm = $&oip3
  echo $design slope_fund = $&slope_fund
  echo $design slope_im3 = $&slope_im3
  echo $design oip3_least_dbm = $&oip3_least
end
quit
.endc
.end
