ADCL cascade: four adcl_inv_1 in a chain on one VPHI, fanout of four at every node
* Gate j of a chain is logic level j and changes in halves 2 + j, 5 + j, 8 + j ...
* Each output drives the next gate and three more adcl_inv_1 inputs, the last one four.
* Two more chains of four adcl_nand2_1 take the previous level on A, with B held high by an
* adcl_inv_1 whose input is low, and three adcl_inv_1 inputs more at every node.

VPWR vpwr 0 {vdd}
VPHI vphi 0 PWL(0 0 {tau} {vdd} {2*tau} 0) r=0
VDATA data 0 PULSE({vdd} 0 {2*tau - tau/50} {tau/50} {tau/50} {3*tau - tau/50} {6*tau})
VTAU tau_value 0 {tau}

.subckt load3 a vphi vpwr vgnd
x1 a vphi z1 vpwr vgnd ovphi__adcl_inv_1
x2 a vphi z2 vpwr vgnd ovphi__adcl_inv_1
x3 a vphi z3 vpwr vgnd ovphi__adcl_inv_1
.ends

.subckt high out vphi vpwr vgnd
x1 vgnd vphi out vpwr vgnd ovphi__adcl_inv_1
.ends

.subckt nand_stage a y vphi vpwr vgnd
x1 a b vphi y vpwr vgnd ovphi__adcl_nand2_1
xh b vphi vpwr vgnd high
.ends

.subckt nand_stage_matched a y vphi vpwr vgnd
x1 a b vphi y vpwr vgnd ovphi__adcl_nand2_1_matched
xh b vphi vpwr vgnd high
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

* NAND2, MINIMUM DIODES
xnand0 data nand0 vphi vpwr 0 nand_stage
xnand1 nand0 nand1 vphi vpwr 0 nand_stage
xnand2 nand1 nand2 vphi vpwr 0 nand_stage
xnand3 nand2 nand3 vphi vpwr 0 nand_stage
xnand_end nand3 nand_end vphi vpwr 0 nand_stage
xfan_nand0 nand0 vphi vpwr 0 load3
xfan_nand1 nand1 vphi vpwr 0 load3
xfan_nand2 nand2 vphi vpwr 0 load3
xfan_nand3 nand3 vphi vpwr 0 load3

* NAND2, MATCHED DIODES
xnandm0 data nandm0 vphi vpwr 0 nand_stage_matched
xnandm1 nandm0 nandm1 vphi vpwr 0 nand_stage_matched
xnandm2 nandm1 nandm2 vphi vpwr 0 nand_stage_matched
xnandm3 nandm2 nandm3 vphi vpwr 0 nand_stage_matched
xnandm_end nandm3 nandm_end vphi vpwr 0 nand_stage_matched
xfan_nandm0 nandm0 vphi vpwr 0 load3
xfan_nandm1 nandm1 vphi vpwr 0 load3
xfan_nandm2 nandm2 vphi vpwr 0 load3
xfan_nandm3 nandm3 vphi vpwr 0 load3

* tau/100 moves no figure by more than 0.5% against tau/200 (doc/results/step_check.md).
.param steps=100
.tran {tau/steps} {24*tau}

.control
run
set chains = ( min mat nand nandm )
.include measure/cascade.inc
.endc
.end
