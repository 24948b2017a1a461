* stand-in for an extracted stage: one 10 um MIM unit a side and round wiring capacitances
* written for tests/test_model.py in the form Magic's RC extraction writes
.subckt stage IN OUT CKA CKB BA BB
X1 n1__label6xt8 CKA__label1xt0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 n2__label7xt8 CKB__label2xt1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 CKA__label1xt0 untied_substrate 1e-15
Cw1 CKA__label1xt1 untied_substrate 1e-15
Cw2 CKB__label2xt0 untied_substrate 4e-15
Cw3 n1__label6xt8 untied_substrate 1e-15
Cw4 n2__label7xt8 untied_substrate 3e-15
Cw5 n1__label6xt5 CKA__label1xt0 10e-15
Cw6 n2__label7xt1 CKB__label2xt0 10e-15
Cw7 n1__label6xt5 OUT__label5xt0 7e-15
.ends
