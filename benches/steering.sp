leoslope steering drivers, overlap into int and gap out of it
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref_src 1u
rref iref_src iref 1k
xsink iref nc_int nc_int 0 vdda ncas vdda 0 leo_sink
xbias iref nbias pbias ncas pcas vdda 0 leo_bias
vnc nc_int 0 1.0

* sequencer output through a cell's drive
vseq seq 0 pulse(0 {vddd} 200n 1n 1n 1u 4u)
rseq seq inten 2k
xlu inten intenh intenbh vddd vdda 0 leo_levelup
xmir nd int dum intenh intenbh nbias ncas pcas vdda 0 leo_mirror
iin nd 0 300n
vint int 0 1.2
vdum dum 0 0.75
vhalf half 0 {vdd/2}

* start near the working point, as frontend_dc does
.nodeset v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
tran 0.05n 2u

* both devices of each switch, on and off edges
meas tran int_on_n when v(intenh)=v(half) rise=1
meas tran int_on_p when v(intenbh)=v(half) fall=1
meas tran int_off_n when v(intenh)=v(half) fall=1
meas tran int_off_p when v(intenbh)=v(half) rise=1
meas tran dum_off_n when v(xmir.dumon)=v(half) fall=1
meas tran dum_off_p when v(xmir.dumonb)=v(half) rise=1
meas tran dum_on_n when v(xmir.dumon)=v(half) rise=1
meas tran dum_on_p when v(xmir.dumonb)=v(half) fall=1

* a switch conducts while either device is on
let overlap = (max(dum_off_n, dum_off_p) - min(int_on_n, int_on_p)) * 1e9
let gap = (min(dum_on_n, dum_on_p) - max(int_off_n, int_off_p)) * 1e9
if int_on_n gt 0 and int_off_n gt int_on_n and dum_on_n gt dum_off_n
  echo "overlap_into_int_ns = $&overlap"
  echo "gap_out_of_int_ns = $&gap"
else
  echo "steering edges not found in order"
end
.endc
.end
