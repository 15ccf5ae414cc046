front end and mirror current noise into INT at 100 nA, and the ota's input noise

* supply and bias
vdda vdda 0 {vdd}
iref vdda iref_src 1u
rref iref_src iref 1k
xsink iref nc_int nc_int 0 vdda ncas vdda 0 leo_sink
xbias iref nbias pbias ncas pcas vdda 0 leo_bias
vnc nc_int 0 1.0

* electrode, the sensor current is the noise input
vsol sol 0 0.8
rre sol re 1k
rwe we el 2k
cdl el sol 100n
isen el sol dc 100n ac 1

* input stage, loop closed as in the top level
xpor vdda por 0 leo_poweron
xfe ws re xf ng ng ndi nbias pbias pcas por vdda 0 leo_frontend
xrs ws we 0 leo_series
xflt xf re 0 leo_filter
vmi nd ndi 0

* mirror, copy steered into int
xmir nd int dum vdda 0 nbias ncas pcas vdda 0 leo_mirror
vint int 0 1.0
vdum dum 0 0.75

* current into int as a voltage, 1 V per A; a ccvs makes no noise of its own
hout out 0 vint 1

* name the sparse solver, because KLU gives wrong noise densities
.option sparse

.nodeset v(ws)=1.0 v(we)=1.0 v(ng)=1.85 v(nd)=2.0 v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1

* operating point, checked by the sensor current through the 2 kohm
op
let leak = abs((v(we) - v(el)) / 2k - 100n)
let bias_mv = 1e3 * (v(we) - v(re))
let mi_current_na = 1e9 * i(vmi)
let int_current_na = 1e9 * i(vint)
print bias_mv mi_current_na int_current_na leak

* densities in A/sqrt(Hz), a column for each device and each noise source within it
if leak lt 1p
  noise v(out) isen dec 20 10m 100meg 1
  setplot noise1
  set wr_vecnames
  set wr_singlescale
  wrdata noise.txt all

  * the ota's input-referred density, as we less xf, which the loop holds
  * together well above 1 khz
  noise v(ws,xf) isen dec 1 1k 1k 1
  setplot noise3
  let ota_density_1khz_nv = 1e9 * onoise_spectrum
  print ota_density_1khz_nv
else
  echo "frontend_noise: the operating point is not a dc solution"
end
.endc
.end
