* mkdir -p build/device_run && cd build/device_run && ngspice -b -n ../../design/device_run.sp

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param width_um=40

vgate gate 0 0.5 ac 1
vdrain drain 0 0.3 ac 0
vsource source 0 0 ac 0
xm1 drain gate source 0 sg13_lv_nmos w={width_um*1u} l=0.13u ng={width_um/2}

.control

* Load the OSDI files here, since the kit's .spiceinit finds them through $PDK, which may name another kit.
* Ask for one thread, since this ngspice build loads devices on two by default.
pre_set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set device = @n.xm1.nsg13_lv_nmos

* table of figures per width
setplot new
set table = $curplot
let w_um = vector(13)
let fingers = vector(13)
let vgs_v = vector(13)
let id_ua = vector(13)
let gm_ms = vector(13)
let gm_id = vector(13)
let cgg_ff = vector(13)
let cgs_ff = vector(13)
let cdd_ff = vector(13)
let ft_ghz = vector(13)
let vdsat_v = vector(13)
let gds_us = vector(13)
let row = 0

foreach gate_width 12 16 20 24 28 32 40 48 56 64 80 96 120
  alterparam width_um = $gate_width
  reset

  * gate voltage for 250 uA
  dc vgate 0.2 0.9 1m
  let id = -i(vdrain)
  meas dc vgs_id when id=250u
  set vgs = $&vgs_id
  alter vgate dc = $vgs

  * operating point
  op
  * Add the overlap and junction parts, which PSP 103 reports apart from its intrinsic cgg, cgs and cdd. The .ac run below checks the sums.
  let cgg = {$device}[cgg] + {$device}[cgsol] + {$device}[cgdol]
  let {$table}.w_um[{$table}.row] = $gate_width
  let {$table}.fingers[{$table}.row] = {$device}[nf]
  let {$table}.vgs_v[{$table}.row] = $vgs
  let {$table}.id_ua[{$table}.row] = -i(vdrain) * 1e6
  let {$table}.gm_ms[{$table}.row] = {$device}[gm] * 1e3
  let {$table}.gm_id[{$table}.row] = {$device}[gm] / -i(vdrain)
  let {$table}.cgg_ff[{$table}.row] = cgg * 1e15
  let {$table}.cgs_ff[{$table}.row] = ({$device}[cgs] + {$device}[cgsol]) * 1e15
  let {$table}.cdd_ff[{$table}.row] = ({$device}[cdd] + {$device}[cgdol] + {$device}[cjd]) * 1e15
  let {$table}.ft_ghz[{$table}.row] = {$device}[gm] / (2 * pi * cgg) * 1e-9
  let {$table}.vdsat_v[{$table}.row] = {$device}[vdss]
  let {$table}.gds_us[{$table}.row] = {$device}[gds] * 1e6
  let {$table}.row = {$table}.row + 1
end

setplot $table
set width = 200
set numdgt = 4
echo sg13_lv_nmos at tt and 27 C with L = 0.13 um and fingers of 2 um at VDS = 0.3 V and ID = 250 uA
print w_um fingers vgs_v id_ua gm_ms gm_id cgg_ff cgs_ff cdd_ff ft_ghz vdsat_v gds_us

* ac cross-check at 40 um
alterparam width_um = 40
reset
dc vgate 0.2 0.9 1m
let id = -i(vdrain)
meas dc vgs_id when id=250u
set vgs = $&vgs_id
alter vgate dc = $vgs
op
echo cross-check of the operating point at 40 um and vgs = $vgs V
let value = {$device}[gm] * 1e3
echo op_gm_ms = $&value
let value = {$device}[cgg] * 1e15
echo op_cgg_intrinsic_ff = $&value
let value = ({$device}[cgg] + {$device}[cgsol] + {$device}[cgdol]) * 1e15
echo op_cgg_ff = $&value
let value = ({$device}[cgs] + {$device}[cgsol]) * 1e15
echo op_cgs_ff = $&value
let value = ({$device}[cdd] + {$device}[cgdol] + {$device}[cjd]) * 1e15
echo op_cdd_ff = $&value

* gate driven, then source driven, then drain driven
foreach frequency 100meg 2.44g
  alter vgate acmag = 1
  alter vsource acmag = 0
  alter vdrain acmag = 0
  ac lin 1 $frequency $frequency
  let omega = 2 * pi * real(frequency)
  let value = real(-i(vdrain)) * 1e3
  echo ac_gm_ms at $frequency = $&value
  let value = imag(-i(vgate)) / omega * 1e15
  echo ac_cgg_ff at $frequency = $&value
  let value = real(1 / -i(vgate))
  echo ac_gate_resistance_ohm at $frequency = $&value

  alter vgate acmag = 0
  alter vsource acmag = 1
  ac lin 1 $frequency $frequency
  let omega = 2 * pi * real(frequency)
  let value = -imag(-i(vgate)) / omega * 1e15
  echo ac_cgs_ff at $frequency = $&value

  alter vsource acmag = 0
  alter vdrain acmag = 1
  ac lin 1 $frequency $frequency
  let omega = 2 * pi * real(frequency)
  let value = imag(-i(vdrain)) / omega * 1e15
  echo ac_cdd_ff at $frequency = $&value
end

.endc
.end
