* Ideal 100 pF output capacitor, with 1 pF from VSSR to the substrate
.subckt output_capacitor VSSR VDD
c1 VSSR VDD 100p
c2 VSSR 0 1p
.ends output_capacitor
