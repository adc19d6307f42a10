comparator_trip: trip points and delays of the current comparator
* ==============================================================================
* comparator_trip.sp    Trip points and delays of the comparator
* ==============================================================================

.include $ROOT/ip/bias.sp
.include $ROOT/ip/conveyor.sp
.include $ROOT/ip/comparator.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vin     0     {vdd}
Vcomp  vcomp   0     {vdd}
Iref   iref    0     5u
Rrefi  iref    0     10meg
Xbias  vin     0     iref  nb  bias

* ------------------------------------------------------------------------------
* Replica drain, conveyor and comparator
* ------------------------------------------------------------------------------

* slow ramp up and down, then a step across each trip point
Ix     0       drive dc 0 pwl(0 0 5u 15u 10u 0 10.5u 5u 11u 5u 11.001u 15u
+                             11.5u 15u 12.5u 3.75u 13u 3.75u 13.001u 1.25u 13.5u 1.25u)
Vx     drive   x     0
Cx     x       0     300f
Vout   vset    0     1.2
Rout   vset    y     10

Xconv  vin     0     iref  nb  x  y  z  conveyor
Vn     in_n    z     0
Xcomp  vcomp   0     nb  in_p  in_n  out  comparator
Cout   out     0     50f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
op
let iq_ua = -i(vcomp)*1e6
print iq_ua

tran 0.5n 13.5u
let half = vecmax(v(vin))/2

* The in_n current is read 10 ns before out crosses, because the swing of
* in_n adds a displacement current at the crossing itself.
meas tran out_rise when v(out)=$&half rise=1
meas tran out_fall when v(out)=$&half fall=1
let before = out_rise - 10n
meas tran trip_rise find i(vn) at=$&before
let before = out_fall - 10n
meas tran trip_fall find i(vn) at=$&before
let trip_rise_ua = trip_rise*1e6
let trip_fall_ua = trip_fall*1e6
print trip_rise_ua trip_fall_ua

* delays from the in_n current and from the x current crossing the trip point
meas tran in_n_up when i(vn)=10u rise=1 from=11u
meas tran x_up when i(vx)=10u rise=1 from=11u
meas tran out_up when v(out)=$&half rise=1 from=11u
meas tran in_n_down when i(vn)=2.5u fall=1 from=13u
meas tran x_down when i(vx)=2.5u fall=1 from=13u
meas tran out_down when v(out)=$&half fall=1 from=13u
let delay_rise_ns = (out_up - in_n_up)*1e9
let delay_fall_ns = (out_down - in_n_down)*1e9
let path_rise_ns = (out_up - x_up)*1e9
let path_fall_ns = (out_down - x_down)*1e9
print delay_rise_ns delay_fall_ns path_rise_ns path_fall_ns
.endc

.end
