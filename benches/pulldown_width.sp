* Drain current of the kit's lv NMOS at the pull-down width and at the access width, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25

VG g 0 1.2
VSAT dsat 0 1.2
VLIN dlin 0 0.1

* saturation
XWIDESAT dsat g 0 0 sg13_lv_nmos w=0.30u l=0.13u
XNARROWSAT dsat g 0 0 sg13_lv_nmos w=0.15u l=0.13u

* linear, as a pull-down holding a low node in a read
XWIDELIN dlin g 0 0 sg13_lv_nmos w=0.30u l=0.13u
XNARROWLIN dlin g 0 0 sg13_lv_nmos w=0.15u l=0.13u

.control
op
let wide_sat_ua = @n.xwidesat.nsg13_lv_nmos[ids] * 1e6
let narrow_sat_ua = @n.xnarrowsat.nsg13_lv_nmos[ids] * 1e6
let wide_lin_ua = @n.xwidelin.nsg13_lv_nmos[ids] * 1e6
let narrow_lin_ua = @n.xnarrowlin.nsg13_lv_nmos[ids] * 1e6
let ratio_sat = wide_sat_ua / narrow_sat_ua
let ratio_lin = wide_lin_ua / narrow_lin_ua
print wide_sat_ua narrow_sat_ua ratio_sat
print wide_lin_ua narrow_lin_ua ratio_lin
.endc
.end
