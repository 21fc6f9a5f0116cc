* divider: 1 Mohm of rhigh, fb = VOUT/2 (beta = 0.5), 1.0 uA at tt.
* Two legs of eight identical segments each (drawn interleaved, with one dummy at each end).
* Each leg is 2.8 um x 1030 um = 2884 um^2 (>= 2800, review R6): with the kit's rhigh mismatch of
* 5 %/sqrt(um^2) the ratio's 3 sigma is ~2 mV at VOUT. Segment: w=2.8u l=128.75u, 62.5 kohm
* (1360 ohm/sq, 46 squares). The legs' ~0.5 pF to substrate is in the rhigh model.
.subckt divider VOUT fb VSS
XRa1 VOUT a1  VSS rhigh w=2.8u l=128.75u b=0
XRa2 a1   a2  VSS rhigh w=2.8u l=128.75u b=0
XRa3 a2   a3  VSS rhigh w=2.8u l=128.75u b=0
XRa4 a3   a4  VSS rhigh w=2.8u l=128.75u b=0
XRa5 a4   a5  VSS rhigh w=2.8u l=128.75u b=0
XRa6 a5   a6  VSS rhigh w=2.8u l=128.75u b=0
XRa7 a6   a7  VSS rhigh w=2.8u l=128.75u b=0
XRa8 a7   fb  VSS rhigh w=2.8u l=128.75u b=0
XRb1 fb   b1  VSS rhigh w=2.8u l=128.75u b=0
XRb2 b1   b2  VSS rhigh w=2.8u l=128.75u b=0
XRb3 b2   b3  VSS rhigh w=2.8u l=128.75u b=0
XRb4 b3   b4  VSS rhigh w=2.8u l=128.75u b=0
XRb5 b4   b5  VSS rhigh w=2.8u l=128.75u b=0
XRb6 b5   b6  VSS rhigh w=2.8u l=128.75u b=0
XRb7 b6   b7  VSS rhigh w=2.8u l=128.75u b=0
XRb8 b7   VSS VSS rhigh w=2.8u l=128.75u b=0
* end dummies, both ends on VSS
XRd1 VSS  VSS VSS rhigh w=2.8u l=128.75u b=0
XRd2 VSS  VSS VSS rhigh w=2.8u l=128.75u b=0
* Cff: feed-forward capacitor across the upper leg, 1.5 pF cap_cmim (31.6 um square, 1.5 fF/um^2).
* Hand estimate: with the legs' 500 kohm it puts a zero at 1/(2*pi*500k*1.5p) ~ 210 kHz and its pole
* at ~2x that (legs in parallel, Cff + the leg and fb capacitance): up to ~19 deg of lead near the
* no-load output pole, and fb follows a VOUT step at once instead of through the legs' distributed RC
* (~0.5 pF along 500 kohm). In copies of the step deck, adding it was what removed the limit cycle
* after a load step (design notes).
* Bottom plate (MINUS) on VOUT, the low-impedance side.
XCff fb VOUT cap_cmim w=31.6u l=31.6u
.ends divider
