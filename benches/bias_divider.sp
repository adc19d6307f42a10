Bias unit currents and divider ratio at the operating point
* ==============================================================================
* bias_divider.sp    DC check of the bias lines and feedback divider
* ==============================================================================

.include $ROOT/ip/bias.sp
.include $ROOT/ip/divider.sp

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Vvin   vin    0      {vdd}
Iref   iref   0      5u
Xbias  vin    0      iref nb bias

* unit copies into mid-supply
Xpu    pdrain iref   vin  vin  sg13_hv_pmos w=4u l=1u
Vpu    pdrain 0      {vdd/2}
Xnu    ndrain nb     0    0    sg13_hv_nmos w=2u l=1u
Vnu    vin    ndrain {vdd/2}

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

Vout   vout   0      1.2
Xdiv   vout   fb     0    divider

.control
op
let pmos_unit_ua = i(Vpu) * 1e6
let nmos_unit_ua = i(Vnu) * 1e6
let fb_v         = v(fb)
let ratio        = v(vout) / v(fb)
let divider_ua   = -i(Vout) * 1e6
print pmos_unit_ua nmos_unit_ua fb_v ratio divider_ua
rusage time
.endc

.end
