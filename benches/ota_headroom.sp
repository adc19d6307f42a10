ota_headroom: saturation margins of the amplifier at full load
* ==============================================================================
* ota_headroom.sp    Drain-source voltage above saturation, every device
* ==============================================================================
* Runs at 15 mA, where the sink gate sits lowest. The kit's model reports vds
* and vdss as magnitudes for both device types.

.param iload=15m
.include $ROOT/benches/linear_fixture.sp
Vdiv   vout     div_top 0

XCL    vout     0       cap_cmim w=577u l=577u
Iload  vout     0       {iload}

.control
op

* margins in mV
let margin_mt = 1000*(@n.xota.xmt.nsg13_hv_pmos[vds] - @n.xota.xmt.nsg13_hv_pmos[vdss])
let margin_m1 = 1000*(@n.xota.xm1.nsg13_hv_pmos[vds] - @n.xota.xm1.nsg13_hv_pmos[vdss])
let margin_m2 = 1000*(@n.xota.xm2.nsg13_hv_pmos[vds] - @n.xota.xm2.nsg13_hv_pmos[vdss])
let margin_mb1 = 1000*(@n.xota.xmb1.nsg13_hv_nmos[vds] - @n.xota.xmb1.nsg13_hv_nmos[vdss])
let margin_mb2 = 1000*(@n.xota.xmb2.nsg13_hv_nmos[vds] - @n.xota.xmb2.nsg13_hv_nmos[vdss])
let margin_mb1x = 1000*(@n.xota.xmb1x.nsg13_hv_nmos[vds] - @n.xota.xmb1x.nsg13_hv_nmos[vdss])
let margin_mb2x = 1000*(@n.xota.xmb2x.nsg13_hv_nmos[vds] - @n.xota.xmb2x.nsg13_hv_nmos[vdss])
let margin_mc1 = 1000*(@n.xota.xmc1.nsg13_hv_nmos[vds] - @n.xota.xmc1.nsg13_hv_nmos[vdss])
let margin_mc2 = 1000*(@n.xota.xmc2.nsg13_hv_nmos[vds] - @n.xota.xmc2.nsg13_hv_nmos[vdss])
let margin_mp1 = 1000*(@n.xota.xmp1.nsg13_hv_pmos[vds] - @n.xota.xmp1.nsg13_hv_pmos[vdss])
let margin_mp2 = 1000*(@n.xota.xmp2.nsg13_hv_pmos[vds] - @n.xota.xmp2.nsg13_hv_pmos[vdss])
let margin_mnb = 1000*(@n.xota.xmnb.nsg13_hv_nmos[vds] - @n.xota.xmnb.nsg13_hv_nmos[vdss])
let margin_mcn = 1000*(@n.xota.xmcn.nsg13_hv_nmos[vds] - @n.xota.xmcn.nsg13_hv_nmos[vdss])
let margin_mnt = 1000*(@n.xota.xmnt.nsg13_hv_pmos[vds] - @n.xota.xmnt.nsg13_hv_pmos[vdss])
let margin_mnc = 1000*(@n.xota.xmnc.nsg13_hv_nmos[vds] - @n.xota.xmnc.nsg13_hv_nmos[vdss])
let margin_mnk = 1000*(@n.xota.xmnk.nsg13_hv_nmos[vds] - @n.xota.xmnk.nsg13_hv_nmos[vdss])

print margin_mt margin_m1 margin_m2 margin_mb1 margin_mb2 margin_mb1x margin_mb2x margin_mc1 margin_mc2 margin_mp1 margin_mp2 margin_mnb margin_mcn margin_mnt margin_mnc margin_mnk
compose margins values margin_mt margin_m1 margin_m2 margin_mb1 margin_mb2 margin_mb1x margin_mb2x margin_mc1 margin_mc2 margin_mp1 margin_mp2 margin_mnb margin_mcn margin_mnt margin_mnc margin_mnk
let headroom_mv = vecmin(margins)
print headroom_mv
.endc
.end
