* cout: the only output capacitor, 100 pF of cap_cmim as drawn (layout/cout.py)
.subckt cout VOUT VSS

* 12 plates of 75 x 75 um, the largest that MIM.g allows: 101.4 pF at 1.5 fF/um2 with the edges.
* Top plate on VOUT, bottom plate (Metal5) on VSS.
XC1  VOUT VSS cap_cmim w=75u l=75u
XC2  VOUT VSS cap_cmim w=75u l=75u
XC3  VOUT VSS cap_cmim w=75u l=75u
XC4  VOUT VSS cap_cmim w=75u l=75u
XC5  VOUT VSS cap_cmim w=75u l=75u
XC6  VOUT VSS cap_cmim w=75u l=75u
XC7  VOUT VSS cap_cmim w=75u l=75u
XC8  VOUT VSS cap_cmim w=75u l=75u
XC9  VOUT VSS cap_cmim w=75u l=75u
XC10 VOUT VSS cap_cmim w=75u l=75u
XC11 VOUT VSS cap_cmim w=75u l=75u
XC12 VOUT VSS cap_cmim w=75u l=75u
.ends cout
