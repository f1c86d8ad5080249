* Trim DAC

* One unit: three fingers in fast mode, seven in eco mode
* The tail current falls 14.6 to 1 from fast to eco mode and gm1 only 6.2 to
* 1, so eco mode adds four fingers and the step stays near one size in both.
.subckt trim_dac_cell OUT GATE MODE_BAR VSS
xfast1 OUT GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same finger as the unit diode
xfast2 OUT GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfast3 OUT GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeco1 eco GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeco2 eco GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeco3 eco GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeco4 eco GATE VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeco_switch OUT MODE_BAR eco VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ L 0.5u, low leak at ff_hot
.ends trim_dac_cell

.subckt trim_dac VDD VSS IBP IBC VREF FOLD1 FOLD2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE_BAR

* Copy a tail unit into a diode of unit fingers
* The step is the unit current over gm1. A copy of the tail current holds it
* within 0.84 to 1.3 of its tt value over the corners, where a copy of the sink
* bias, which rises with temperature in eco mode, spreads it 0.72 to 1.8. The
* copy drives a tenth of the input pair from VREF, so that its drain sits at
* the tail node's voltage in every mode and corner.
xref ref_tail IBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one tail unit, 10 uA fast
xref_pair ref_n VREF ref_tail ref_tail sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ a tenth of xm2 at its current density
xunit_diode ref_foot ref_n VSS VSS sg13_lv_nmos w=62u l=8u ng=62 ad=11.16p as=11.16p pd=79.76u ps=79.76u $ 62 unit fingers, 0.16 uA each fast, sets the step
xunit_casc ref_n IBC ref_foot VSS sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drain of the diode near the folding nodes, as xmc1
xwire_ref_n ref_n VSS cparasitic c=40f $ line along the unit row

* Return the units' common current to each folding node
* Code 0 sinks 16 units from each folding node. A source into each node
* returns that current, so stage 1 keeps its bias at every code. L 4u keeps
* their mismatch, which adds to the offset, near 0.1 mV.
xsrc1 FOLD1 IBP VDD VDD sg13_lv_pmos w=12u l=4u ng=3 ad=2.28p as=2.72p pd=13.52u ps=15.36u $ 16 units of three fingers, 7.9 uA fast
xsrc1_eco src1_eco IBP VDD VDD sg13_lv_pmos w=14u l=4u ng=4 ad=2.38p as=2.38p pd=15.52u ps=15.52u $ 16 units of four more fingers
xsrc1_switch FOLD1 mode_buf src1_eco VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ on in eco mode
xsrc2 FOLD2 IBP VDD VDD sg13_lv_pmos w=12u l=4u ng=3 ad=2.28p as=2.72p pd=13.52u ps=15.36u $ matches xsrc1
xsrc2_eco src2_eco IBP VDD VDD sg13_lv_pmos w=14u l=4u ng=4 ad=2.38p as=2.38p pd=15.52u ps=15.52u $ matches xsrc1_eco
xsrc2_switch FOLD2 mode_buf src2_eco VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xsrc1_switch
xmode_n mode_buf MODE_BAR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmode_p mode_buf MODE_BAR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Units, 2^k for bit k
xb4_0 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_1 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_2 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_3 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_4 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_5 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_6 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_7 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_8 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_9 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_10 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_11 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_12 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_13 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_14 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb4_15 bit4 ref_n MODE_BAR VSS trim_dac_cell
xb3_0 bit3 ref_n MODE_BAR VSS trim_dac_cell
xb3_1 bit3 ref_n MODE_BAR VSS trim_dac_cell
xb3_2 bit3 ref_n MODE_BAR VSS trim_dac_cell
xb3_3 bit3 ref_n MODE_BAR VSS trim_dac_cell
xb3_4 bit3 ref_n MODE_BAR VSS trim_dac_cell
xb3_5 bit3 ref_n MODE_BAR VSS trim_dac_cell
xb3_6 bit3 ref_n MODE_BAR VSS trim_dac_cell
xb3_7 bit3 ref_n MODE_BAR VSS trim_dac_cell
xb2_0 bit2 ref_n MODE_BAR VSS trim_dac_cell
xb2_1 bit2 ref_n MODE_BAR VSS trim_dac_cell
xb2_2 bit2 ref_n MODE_BAR VSS trim_dac_cell
xb2_3 bit2 ref_n MODE_BAR VSS trim_dac_cell
xb1_0 bit1 ref_n MODE_BAR VSS trim_dac_cell
xb1_1 bit1 ref_n MODE_BAR VSS trim_dac_cell
xb0_0 bit0 ref_n MODE_BAR VSS trim_dac_cell
xbalance FOLD2 ref_n MODE_BAR VSS trim_dac_cell $ sixteenth unit of FOLD2 at code 0

* Steer each bit to a folding node
* A unit on FOLD1 raises VDD - VSSR. Bit 4 weighs -16 in two's complement, so
* its units go to FOLD2 when it is set, and FOLD1 and FOLD2 differ by twice
* the code in units.
xsteer4_1 FOLD1 trim4_bar bit4 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 7.3 uA fast, small drop
xsteer4_2 FOLD2 trim4_buf bit4 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsteer3_1 FOLD1 trim3_buf bit3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsteer3_2 FOLD2 trim3_bar bit3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsteer2_1 FOLD1 trim2_buf bit2 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsteer2_2 FOLD2 trim2_bar bit2 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsteer1_1 FOLD1 trim1_buf bit1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsteer1_2 FOLD2 trim1_bar bit1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsteer0_1 FOLD1 trim0_buf bit0 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsteer0_2 FOLD2 trim0_bar bit0 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Buffer the code pins
xtrim4_inv_n trim4_bar TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtrim4_inv_p trim4_bar TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrim4_buf_n trim4_buf trim4_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtrim4_buf_p trim4_buf trim4_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrim3_inv_n trim3_bar TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtrim3_inv_p trim3_bar TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrim3_buf_n trim3_buf trim3_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtrim3_buf_p trim3_buf trim3_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrim2_inv_n trim2_bar TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtrim2_inv_p trim2_bar TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrim2_buf_n trim2_buf trim2_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtrim2_buf_p trim2_buf trim2_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrim1_inv_n trim1_bar TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtrim1_inv_p trim1_bar TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrim1_buf_n trim1_buf trim1_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtrim1_buf_p trim1_buf trim1_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrim0_inv_n trim0_bar TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtrim0_inv_p trim0_bar TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrim0_buf_n trim0_buf trim0_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtrim0_buf_p trim0_buf trim0_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwire_fold1 FOLD1 VSS cparasitic c=15f $ lines to the amplifier's folding nodes
xwire_fold2 FOLD2 VSS cparasitic c=15f

.ends trim_dac
