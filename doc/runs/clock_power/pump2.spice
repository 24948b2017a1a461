* Copied by doc/startup_study/power.py, with VSTAGE, VPLATE and the plate-pin sources added
* pump2 schematic
* Written by ginkgo_pump.netlist from doc/startup_study/g7_vb_flying_28.toml; edit the design, not this file.
.subckt stage IN OUT CKA CKB BA BB
XC1 N1 CKA sky130_fd_pr__cap_mim_m3_1 W=28.0 L=28.0 mult=4 m=4
XMN1 N1 GB IN IN sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMP1 N1 N2 OUT OUT sky130_fd_pr__pfet_01v8_lvt W=15.0 L=0.35 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=4 m=4
XC2 N2 CKB sky130_fd_pr__cap_mim_m3_1 W=28.0 L=28.0 mult=4 m=4
XMN2 N2 GA IN IN sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMP2 N2 N1 OUT OUT sky130_fd_pr__pfet_01v8_lvt W=15.0 L=0.35 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=4 m=4
XCGA GA BA sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0 mult=1 m=1
XMGA GA GB IN IN sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XCGB GB BB sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0 mult=1 m=1
XMGB GB GA IN IN sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
.ends stage
.subckt pump2 VIN CLK VOUT VSS
XMNX0 CK0 CLK VSS CLK sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMPX0 CK0 CLK VIN CLK sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMNT1 CKS CK0 VSS CK0 sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=1 m=1
XMPT1 CKS CK0 VIN CK0 sky130_fd_pr__pfet_01v8_lvt W=0.6 L=0.35 nf=1
+ ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=1 m=1
XMNT2 CKT CKS VSS CKS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMPT2 CKT CKS VIN CKS sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNX1 CKI CKT VSS CKT sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMPX1 CKI CKT VIN CKT sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNA0 A0 CKT VSS CKT sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMPA0 A0 CKT VIN CKT sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNA1 A1 DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=16.0 L=0.35 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XMPA1 A1 DB VIN DB sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMNB0 B0 CKI VSS CKI sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMPB0 B0 CKI VIN CKI sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMNB1 B1 DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=16.0 L=0.35 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XMPB1 B1 DA VIN DA sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMNAN AN DN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMPAN AN DN1 VB VB sky130_fd_pr__pfet_01v8_lvt W=6.0 L=0.35 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMNA2 PHA AN VSS A1 sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMPA2 PHA A1 VINP A1 sky130_fd_pr__pfet_01v8_lvt W=20.0 L=0.35 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=3 m=3
XMNBN BN DN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMPBN BN DN2 VB VB sky130_fd_pr__pfet_01v8_lvt W=6.0 L=0.35 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMNB2 PHB BN VSS B1 sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
XMPB2 PHB B1 VINP B1 sky130_fd_pr__pfet_01v8_lvt W=20.0 L=0.35 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=3 m=3
XCD1 DN1 DB sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 mult=2 m=2
XMND1 DN1 DN2 VIN VIN sky130_fd_pr__nfet_01v8_lvt W=16.0 L=0.35 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XMPD1 DN1 DN2 VB VB sky130_fd_pr__pfet_01v8_lvt W=16.0 L=0.35 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XCD2 DN2 DA sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 mult=2 m=2
XMND2 DN2 DN1 VIN VIN sky130_fd_pr__nfet_01v8_lvt W=16.0 L=0.35 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XMPD2 DN2 DN1 VB VB sky130_fd_pr__pfet_01v8_lvt W=16.0 L=0.35 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 mult=1 m=1
XMNQB QB DN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPQB QB DN1 VB VB sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMNQA QA DN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMPQA QA DN2 VB VB sky130_fd_pr__pfet_01v8_lvt W=8.0 L=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMNDA DA A0 VSS A0 sky130_fd_pr__nfet_01v8_lvt W=8.0 L=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMPDA DA A0 VIN A0 sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMNDB DB B0 VSS B0 sky130_fd_pr__nfet_01v8_lvt W=8.0 L=0.35 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMPDB DB B0 VIN B0 sky130_fd_pr__pfet_01v8_lvt W=4.0 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XS1 VINS V1 PHA1 PHB1 QA QB stage
XS2 V1 VOUT PHB2 PHA2 QB QA stage
VPPHA1 PHA PHA1 0
VPPHB1 PHB PHB1 0
VSTAGE VIN VINS 0
VPPHB2 PHB PHB2 0
VPPHA2 PHA PHA2 0
VPLATE VIN VINP 0
.ends pump2
