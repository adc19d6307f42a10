* ==============================================================================
* model_switch.sp    Figures of the switch resistance bench
* ==============================================================================

.control
run

* the last 300 ns of the pmos phase, and 200 ns of the nmos phase before the
* idle limit opens the nmos switch
meas tran vin_on  avg v(vin) from=2.2u to=2.5u
meas tran lx_on   avg v(lx)  from=2.2u to=2.5u
meas tran lx_off  avg v(lx)  from=2.7u to=2.9u

let r_pmos_ohm = (vin_on - lx_on)/15m
let r_nmos_ohm = -lx_off/15m
print r_pmos_ohm r_nmos_ohm
.endc
