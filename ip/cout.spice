* cout: the only output capacitor, 100 pF of cap_cmim (1.5 fF/um^2), as four 25 pF plates of
* 129.1 um square. Bottom plate (MINUS) on VSS.
.subckt cout VOUT VSS
XC1 VOUT VSS cap_cmim w=129.1u l=129.1u
XC2 VOUT VSS cap_cmim w=129.1u l=129.1u
XC3 VOUT VSS cap_cmim w=129.1u l=129.1u
XC4 VOUT VSS cap_cmim w=129.1u l=129.1u
.ends cout
