* Idle load

.subckt idle_load VDD VSS VSSR GATE_SENSE CASCODE ITH IKICK ICLAMP KICK LIGHT EN_BUF

* sense the pass current
* The copy is cascoded from the replica's cascode bias, so its drain sits with
* the replica's just below VSSR and it reads 1/300 of the pass current.
xms sense GATE_SENSE VSS VSS sg13_lv_nmos w=5u l=0.15u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ one pass finger, 1/300
xmcs ITH CASCODE sense VSS sg13_lv_nmos w=5u l=0.15u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ as the replica's cascode

* rectify the shortfall against the threshold
* ITH carries the threshold current in from the bias reference. The diode takes
* what the sense copy leaves of it.
xmdn ITH ITH VSSR VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror input
xmcl VDD CASCODE ITH VSS sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clamp near VSSR, takes the excess of the sense copy
xmn1 drive ITH VSSR VSS sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ 30 x xmdn, drives the filter's mirror

* filter and load
* The load's gate follows the mirror through a slow RC filter, so the control
* crosses over far below the regulator's own unity-gain frequency.
xmpp drive drive diode_source VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirror input, 10 uA at no load
xrpp diode_source VDD VSS rppd w=0.5u l=57.7u b=0 $ 30 x xrbp
xrf drive load_gate VSS rppd w=0.5u l=962u b=0 $ 500 kohm
xcf load_gate VDD cap_cmim w=77u l=77u $ 8.8 pF, with xrf 36 kHz
xmbp VSSR load_gate load_source VDD sg13_lv_pmos w=120u l=0.5u ng=24 ad=22.8p as=24.3p pd=125.52u ps=133.04u $ 30 x xmpp, 0.3 mA at no load
xrbp load_source VDD VSS rppd w=4u l=15.4u b=0 $ 1 kohm, caps the current near 0.5 mA

* kick the filter after a load release
* xmk1 copies the diode current against IKICK, half of ITH. It wins only when
* the pass current falls below half the threshold, as after a load release,
* and then arms the error amplifier's stage 1 clamp through ICLAMP. The
* current that the clamp takes from stage 1 comes back on KICK and pulls the
* filter down until VSSR is back, so the load turns on fast and off slowly.
xmk1 IKICK ITH VSSR VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xmdn
xmkp kick_mirror IKICK VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ on only with IKICK low
xmkd kick_mirror kick_mirror VSSR VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror input
xmkc ICLAMP kick_mirror VSSR VSS sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 1/13 of xmkd, arms the clamp
xmkc_load ICLAMP VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds the clamp off between releases
xmkd2 KICK KICK VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ takes the clamp current
xmks load_gate KICK VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xmkd2, into the filter

* flag light load
* LIGHT falls once the idle load carries more than about 10 uA, and rises to
* VDD above that, where a leaky gate would leave the extra Cc half switched in.
xmflag LIGHT ITH VSSR VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 10 x xmdn
xmflag_load LIGHT VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak pull-up, about 0.1 uA

* off while disabled
xmoff load_gate EN_BUF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the load off
xmoff_drive drive EN_BUF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ and its mirror
xmflag_kick LIGHT ICLAMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ extra Cc out while the clamp is armed
xmoff_flag LIGHT EN_BUF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ and the flag

.ends idle_load
