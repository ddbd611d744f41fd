* Board around the macro: supply through 0.5 ohm, 1 uF ceramic with its ESR
.subckt board VSUP VIN VOUT esr=0.05
Rsup VSUP VIN 0.5
Cout VOUT nesr 1u
Resr nesr 0 {esr}
.ends board
