ADCL cascade: four adcl_inv_1 in a chain on one VPHI, fanout of four at every node
* The sizing study's circuit: benches/cascade.sp as it stood from 32c9858 until the NAND cases joined it.
* Gate j of a chain is logic level j and changes in halves 2 + j, 5 + j, 8 + j ...
* Each output drives the next gate and three more adcl_inv_1 inputs, the last one four.

VPWR vpwr 0 {vdd}
VPHI vphi 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VDATA data 0 PULSE({vdd} 0 {2*tau - tau/50} {tau/50} {tau/50} {3*tau - tau/50} {6*tau})
VTAU tau_value 0 {tau}

.subckt load3 a vphi vpwr vgnd
x1 a vphi z1 vpwr vgnd ovphi__adcl_inv_1
x2 a vphi z2 vpwr vgnd ovphi__adcl_inv_1
x3 a vphi z3 vpwr vgnd ovphi__adcl_inv_1
.ends

.subckt load3_matched a vphi vpwr vgnd
x1 a vphi z1 vpwr vgnd ovphi__adcl_inv_1_matched
x2 a vphi z2 vpwr vgnd ovphi__adcl_inv_1_matched
x3 a vphi z3 vpwr vgnd ovphi__adcl_inv_1_matched
.ends

* MINIMUM DIODES
xmin0 data vphi min0 vpwr 0 ovphi__adcl_inv_1
xmin1 min0 vphi min1 vpwr 0 ovphi__adcl_inv_1
xmin2 min1 vphi min2 vpwr 0 ovphi__adcl_inv_1
xmin3 min2 vphi min3 vpwr 0 ovphi__adcl_inv_1
xmin_end min3 vphi min_end vpwr 0 ovphi__adcl_inv_1
xfan_min0 min0 vphi vpwr 0 load3
xfan_min1 min1 vphi vpwr 0 load3
xfan_min2 min2 vphi vpwr 0 load3
xfan_min3 min3 vphi vpwr 0 load3

* MATCHED DIODES
xmat0 data vphi mat0 vpwr 0 ovphi__adcl_inv_1_matched
xmat1 mat0 vphi mat1 vpwr 0 ovphi__adcl_inv_1_matched
xmat2 mat1 vphi mat2 vpwr 0 ovphi__adcl_inv_1_matched
xmat3 mat2 vphi mat3 vpwr 0 ovphi__adcl_inv_1_matched
xmat_end mat3 vphi mat_end vpwr 0 ovphi__adcl_inv_1_matched
xfan_mat0 mat0 vphi vpwr 0 load3_matched
xfan_mat1 mat1 vphi vpwr 0 load3_matched
xfan_mat2 mat2 vphi vpwr 0 load3_matched
xfan_mat3 mat3 vphi vpwr 0 load3_matched

.tran {tau/400} {24*tau}

.control
run
set chains = ( min mat )
.include ../measure/cascade.inc
.endc
.end
