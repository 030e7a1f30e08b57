ADCL swing: each cell driven by adcl_inv_1 and loaded by four fanout units on one VPHI
* The data toggles every three half periods. Half k runs from k*tau, rising for even k.
* Drivers change in halves 2, 5, 8 ..., cells under test in 3, 6, 9 ... and loads in 4, 7, 10 ...
* A cell's output settles at the VPHI extreme that ends its half and holds through the next two halves.

VPWR vpwr 0 {vdd}
VPHI vphi 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VDATA data 0 PULSE({vdd} 0 {2*tau - tau/50} {tau/50} {tau/50} {3*tau - tau/50} {6*tau})
VTAU tau_value 0 {tau}

* MINIMUM DIODES
xdrive_min data vphi a_min vpwr 0 ovphi__adcl_inv_1
xdut_min a_min vphi y_min vpwr 0 ovphi__adcl_inv_1
xload_min1 y_min vphi z_min1 vpwr 0 ovphi__adcl_inv_1
xload_min2 y_min vphi z_min2 vpwr 0 ovphi__adcl_inv_1
xload_min3 y_min vphi z_min3 vpwr 0 ovphi__adcl_inv_1
xload_min4 y_min vphi z_min4 vpwr 0 ovphi__adcl_inv_1

* MATCHED DIODES
xdrive_mat data vphi a_mat vpwr 0 ovphi__adcl_inv_1
xdut_mat a_mat vphi y_mat vpwr 0 ovphi__adcl_inv_1_matched
xload_mat1 y_mat vphi z_mat1 vpwr 0 ovphi__adcl_inv_1
xload_mat2 y_mat vphi z_mat2 vpwr 0 ovphi__adcl_inv_1
xload_mat3 y_mat vphi z_mat3 vpwr 0 ovphi__adcl_inv_1
xload_mat4 y_mat vphi z_mat4 vpwr 0 ovphi__adcl_inv_1

.tran {tau/400} {21*tau}

.control
run
let tau = tau_value[0]
let vi = v(vpwr)[0]
let half = floor(time / tau + 1e-6)
let phase = half - 3 * floor(half / 3)
* held after a change in half 3 + 3m: phase 1 and 2 of halves 4 onwards
let held = (phase gt 0.5) * (half ge 9.5)
let low = held * ((floor(half / 3) - 2 * floor(half / 6)) gt 0.5)
let high = held - low
let low_v = vecmax(v(y_min) * low - 10 * (1 - low))
let high_drop_v = vi - vecmin(v(y_min) * high + 10 * (1 - high))
print low_v high_drop_v
let low_v = vecmax(v(y_mat) * low - 10 * (1 - low))
let high_drop_v = vi - vecmin(v(y_mat) * high + 10 * (1 - high))
print low_v high_drop_v
.endc
.end
