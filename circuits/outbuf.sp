* Ourano-Chirp output buffer

* Input coupling
.subckt outbuf_input DOUT G VSS
* 54 fF against the gate's shunt resistance: high-pass near 2.5 GHz, so f0 gets less gain than 2f0
XCi G DOUT cap_cmim w=6u l=6u
* bottom plate on DOUT, the 250 ohm side
XCip DOUT VSS cparasitic c=6.5f
XCwd DOUT VSS cparasitic c=3f
.ends outbuf_input

* Cascode common-source preamplifier
.subckt outbuf_preamp VDD VSS EN NB G O1 VC
* cascode gate two diode drops above VSS, about 0.99 V (tt), so M1 stays saturated at ss_cold
XRct EN VC VSS rsil w=0.5u l=200u b=0
XMc1 VC VC X1 VSS sg13_lv_nmos w=8u l=0.13u ng=1
XMc2 X1 X1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1
XCc VC VSS cap_cmim w=5u l=5u

* 42u/0.13u: 11 mS at 1.25 mA (tt)
XM1 N1 G VSS VSS sg13_lv_nmos w=42u l=0.13u ng=21
XM2 O1 VC N1 VSS sg13_lv_nmos w=42u l=0.13u ng=21
* 1.0 kohm load, 0.53 mA (tt)
XRL VDD O1 VSS rsil w=1u l=146u b=0

* PMOS source, 0.72 mA (tt) from IBIAS, so the gain holds at ss_cold
XMPL O1 PL VDD VDD sg13_lv_pmos w=30u l=0.13u ng=15
XMPD PL PL VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMSL PL EN NSL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMBL NSL NB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
* Bypass PL to VDD. Without it the PMOS's gate-drain capacitance feeds O1 back to itself.
XCpl PL VDD cap_cmim w=8u l=8u
XCplp VDD VSS cparasitic c=12f

XCwg G VSS cparasitic c=3f
XCwn N1 VSS cparasitic c=2f
XCwo O1 VSS cparasitic c=4f
XCwc VC VSS cparasitic c=2f
XCwx X1 VSS cparasitic c=1f
XCwp PL VSS cparasitic c=2f
XCws NSL VSS cparasitic c=1f
.ends outbuf_preamp

* Shunt feedback, also the gate bias
.subckt outbuf_feedback O1 G VSS
* 570 ohm: gate shunt of about 150 ohm (tt) for the input high-pass
XRf O1 G VSS rsil w=0.5u l=40u b=0
.ends outbuf_feedback

* Second gain stage, gate on O1 at DC
.subckt outbuf_driver VDD VSS VC O1 O2
* 44u/0.13u: mirrors M1 at 1.04 mA (tt)
XM5 N5 O1 S5 VSS sg13_lv_nmos w=44u l=0.13u ng=22
XM6 O2 VC N5 VSS sg13_lv_nmos w=44u l=0.13u ng=22
* 21 ohm with 2.4 pF: a zero near 3 GHz lifts 2f0 over f0
XRs5 S5 VSS VSS rsil w=4u l=11u b=0
* bottom plate on VSS
XCs5 S5 VSS cap_cmim w=40u l=40u
* 330 ohm: O2 pole above 5 GHz
XRL2 VDD O2 VSS rsil w=2u l=94u b=0
XCwn N5 VSS cparasitic c=2f
XCws S5 VSS cparasitic c=3f
XCwo O2 VSS cparasitic c=4f
.ends outbuf_driver

* Open-drain cascode and its gate bias
.subckt outbuf_output VDD VSS NB EN IN OUT
* 198 fF coupling, bottom plate on IN, the low-impedance side
XCo G3 IN cap_cmim w=11.5u l=11.5u
XCop IN VSS cparasitic c=24f
* 1.3 kohm gate feed: with the diode, a coupling time constant of about 0.45 ns (tt)
XRb B3 G3 VSS rsil w=0.5u l=30u b=0
* 48u/0.13u: 23 mS at 4.0 mA (tt)
XM3 N3 G3 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=24
* 96u/0.13u cascode: keeps M3 saturated at ss_cold, N3 at 0.31 V
XM4 OUT EC N3 VSS sg13_lv_nmos w=96u l=0.13u ng=48
* cascode gate follows EN, bypassed for the output swing
XRe EN EC VSS rsil w=2u l=60u b=0
XCe EC VSS cap_cmim w=26u l=26u

* Replica of M3 and M4 at 1/24, 167 uA (tt)
XM3r N3R B3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM4r B3 EC N3R VSS sg13_lv_nmos w=8u l=0.13u ng=4
* PMOS mirror 1.7:1 from a 100 uA copy of IBIAS, switched on the drain side
XMP2 B3 PB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=16
XMH B3 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP1 PB PB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
XMS PB EN NS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMB NS NB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4

XCw3 G3 VSS cparasitic c=3f
XCwn N3 VSS cparasitic c=5f
XCwo OUT VSS cparasitic c=5f
XCwe EC VSS cparasitic c=2f
XCwb B3 VSS cparasitic c=2f
XCwr N3R VSS cparasitic c=1f
XCwp PB VSS cparasitic c=2f
XCws NS VSS cparasitic c=1f
.ends outbuf_output

.subckt outbuf VDD VSS NB EN DOUT OUT
XI DOUT G VSS outbuf_input
XP VDD VSS EN NB G O1 VC outbuf_preamp
XF O1 G VSS outbuf_feedback
XD VDD VSS VC O1 O2 outbuf_driver
XO VDD VSS NB EN O2 OUT outbuf_output
.ends outbuf
