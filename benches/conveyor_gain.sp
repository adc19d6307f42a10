conveyor_gain: current gain, x offset and settling of the conveyor
* ==============================================================================
* conveyor_gain.sp    Gain, offset and step settling of the conveyor
* ==============================================================================

.include $ROOT/ip/bias.sp
.include $ROOT/ip/conveyor.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vin     0     {vdd}
Vconv  vconv   0     {vdd}
Iref   iref    0     5u
Rrefi  iref    0     10meg
Xbias  vin     0     iref  nb  bias

* ------------------------------------------------------------------------------
* Regulator output, replica drain and comparator input
* ------------------------------------------------------------------------------

Vout   vset    0     1.2
Rout   vset    y     10
Ix     0       drive dc 0 pwl(0 2.5u 400n 2.5u 401n 10u 800n 10u 801n 20u
+                             1200n 20u 1201n 2.5u 1600n 2.5u)
Vx     drive   x     0
Cx     x       0     300f
Vz     z       0     {vdd-0.8}

Xconv  vconv   0     iref  nb  x  y  z  conveyor

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
op
let iq_ua = -i(vconv)*1e6
let iy_ua = -i(vout)*1e6
print iq_ua iy_ua

* offset over the whole replica range
dc Ix -5u 75u 0.5u
let dv = (v(x) - v(y))*1e3
let high = vecmax(dv)
let low = vecmin(dv)
if high > -low
  let offset_mv = high
else
  let offset_mv = low
end
print offset_mv

* gain on the plateaus and settling after the 2.5 to 10 uA step
tran 0.2n 1600n
let iz = -i(vz)
meas tran ix_2u5 avg i(vx) from=300n to=400n
meas tran iz_2u5 avg iz from=300n to=400n
meas tran ix_10u avg i(vx) from=700n to=800n
meas tran iz_10u avg iz from=700n to=800n
meas tran ix_20u avg i(vx) from=1100n to=1200n
meas tran iz_20u avg iz from=1100n to=1200n
let gain_2u5 = iz_2u5/ix_2u5
let gain_10u = iz_10u/ix_10u
let gain_20u = iz_20u/ix_20u
let gain = gain_2u5
if abs(gain_10u - 1) > abs(gain - 1)
  let gain = gain_10u
end
if abs(gain_20u - 1) > abs(gain - 1)
  let gain = gain_20u
end
print gain_2u5 gain_10u gain_20u gain

* The band is 2% of the settled z current.
let error = abs(iz - iz_10u)/iz_10u
meas tran settled when error=0.02 cross=last from=401n to=800n
let settle_ns = (settled - 401n)*1e9
print settle_ns
.endc

.end
