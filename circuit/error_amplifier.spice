* Error amplifier

.subckt error_amplifier VDD VSS VREF FB GATE GATE_SENSE CASCODE LIGHT VSSR IBN IBC IBP ICLAMP KICK EN_BUF EN_BAR MODE_BAR STAGE1 MIRROR

* bias diodes
xmbp IBP IBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=0.76p pd=8.68u ps=4.38u $ tail unit, 10 uA
xmbn IBN IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.38p pd=2.76u ps=2.76u $ two sink units, 10 uA
xmbc IBC IBC VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak diode, folding node 0.16 to 0.27 V in fast mode

* tail and input pair
xmt tail IBP VDD VDD sg13_lv_pmos w=80u l=1u ng=20 ad=15.2p as=15.8p pd=87.6u ps=91.9u $ 20 units, 200 uA
xm1 fold1 FB tail tail sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=7.6p pd=43.04u ps=43.04u $ 100 uA each, undegenerated
xm2 fold2 VREF tail tail sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=7.6p pd=43.04u ps=43.04u $ matches xm1

* folding sinks
xms1 fold1 IBN VSS VSS sg13_lv_nmos w=30u l=1u ng=30 ad=5.7p as=5.7p pd=41.4u ps=41.4u $ 30 units, 150 uA; L 1u keeps the folding pole high
xms2 fold2 IBN VSS VSS sg13_lv_nmos w=30u l=1u ng=30 ad=5.7p as=5.7p pd=41.4u ps=41.4u $ matches xms1

* cascodes
xmc1 STAGE1 IBC fold1 VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 50 uA branch
xmc2 MIRROR IBC fold2 VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ matches xmc1

* load mirror at VDD
xmp2 MIRROR MIRROR VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u $ 50 uA; W/L 40 for headroom, small for the mirror pole
xmp1 STAGE1 MIRROR VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=3.8p pd=21.52u ps=21.52u $ matches xmp2

* lag zero to VDD
xcc1 STAGE1 zero cap_cmim w=63u l=63u $ Cc 2 x 5.95 pF
xcc2 STAGE1 zero cap_cmim w=63u l=63u
xrz1 zero eco VSS rppd w=1u l=13u b=0 $ Rz fast, 3.5 kohm with the switch, sets A_mid for the 214 pF capacitor
xrz2 eco VDD VSS rppd w=1u l=28.8u b=0 $ added in eco mode, 10.9 kohm in all
xmsw eco MODE_BAR VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ shorts xrz2 in fast mode, about 150 ohm

* Lower Rz as the load grows
* xmrt has no DC drop across it and sees the stage 2 gate drive, so its
* conductance follows gm5. It pulls Rz down at 10 mA, while Rz stays whole at
* 0.5 mA. The light-load zero then sits low, and the heavy-load stage 1 pole
* high, above the pole that the extracted zero node adds.
xmrt zero STAGE1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u $ triode, tracks the stage 2 current

* Double Cc at light load
* The idle load's LIGHT flag turns xmlight on while the idle load conducts, so
* the lag zero halves below about 0.45 mA, where f_u falls toward it, and Cc
* stays at two units for the rejection at 1 MHz at heavier loads.
xcc3 STAGE1 zero_light cap_cmim w=63u l=63u $ 2 x 5.95 pF more
xcc4 STAGE1 zero_light cap_cmim w=63u l=63u
xmlight zero_light LIGHT zero VDD sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ as xmsw

* Clamp stage 1 at the edge of stage 2
* After a load release the input pair drives STAGE1 to VDD. While the idle
* load's flag sinks ICLAMP, xmsc stops STAGE1 where xm5 still carries a few
* microamps, so that the loop takes over at once when VSSR comes back. What
* xmsc takes from STAGE1 goes out on KICK and turns the idle load on, until
* VSSR is back. Between releases ICLAMP sits at VDD, and the clamp leaks
* nothing into STAGE1.
xmsr1 clamp_top clamp_top VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 ad=15.2p as=15.8p pd=87.6u ps=91.9u $ 3.2 x xm5, so xm5 carries a third of the stack current at the clamp
xmsr2 ICLAMP ICLAMP clamp_top VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ level shift, as xmsc
xmsc KICK ICLAMP STAGE1 VDD sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=7.6p pd=43.04u ps=43.04u $ 40 x xmsr2 for the full folded current

* stage 2
* Hold the replica's drain just below VSSR with a cascode, so that the gate moves
* v / (gm ro) more than a ripple v on VSS and the pass current stays put. The copy
* senses the gate at the pass device (GATE_SENSE), so the loop bench can open
* every loop through VSSR in the gate line.
xm5 GATE STAGE1 VDD VDD sg13_lv_pmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u $ 400 uA at 10 mA load; wide enough for stage 1 headroom at ss, 1.15 V
xm6 replica GATE VSS VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u $ one pass device unit, N = 25
xmcas GATE CASCODE replica VSS sg13_lv_nmos w=60u l=0.15u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u $ holds the replica drain
xmcn copy_p GATE_SENSE VSS VSS sg13_lv_nmos w=2.5u l=0.15u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 1/24 of the replica
xmcp copy_p copy_p VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ copy mirror
xmcm CASCODE copy_p VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ copy mirror
xmcd CASCODE CASCODE VSSR VSS sg13_lv_nmos w=7.5u l=0.15u ng=2 ad=1.425p as=2.55p pd=8.26u ps=16.36u $ 1/3 of the cascode's current density

* enable clamps
xmen1 STAGE1 EN_BUF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stage 2 off while disabled
xmen2 GATE EN_BAR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pass gate to VSS while disabled

.ends error_amplifier
