* Pass device

* 25 units of 60 um (12 fingers of 5 um) at L 0.15 um mirror the 60 um diode of the
* error amplifier's stage 2 with N = 25. 1.5 mm in all keeps VGS near 0.5 V at 10 mA.
.subckt pass_device VSSR GATE VSS
xm1 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm2 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm3 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm4 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm5 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm6 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm7 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm8 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm9 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm10 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm11 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm12 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm13 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm14 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm15 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm16 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm17 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm18 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm19 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm20 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm21 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm22 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm23 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm24 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xm25 VSSR GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u

.ends pass_device
