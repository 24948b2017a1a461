* two transistors of round oxide figures, in two bins each
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
* + toxe = 9.9e-9 in a comment, which the reader must pass over
.model nlowvt_model.1 nmos
+ rgatemod = 0 epsrox = 3.9 toxe = 4.0E-9
.model nlowvt_model.2 nmos
+ rgatemod = 0 epsrox = 3.9 toxe = 4.0E-9
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.model plowvt_model.1 pmos
+ rgatemod = 0 epsrox = 3.9 toxe = 5.0E-9
.model plowvt_model.2 pmos
+ rgatemod = 0 epsrox = 3.9 toxe = 5.0E-9
.ends sky130_fd_pr__pfet_01v8_lvt
