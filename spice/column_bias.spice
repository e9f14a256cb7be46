.subckt column_bias vdd gnd trim0 trim1 trim2 trim3 bias_en vbn vbs vpre col

* BETA MULTIPLIER
* Wide devices are written as the fingers they are drawn with (W of one finger, m of them).
* Fingers fall in another model bin than one wide device, and written whole the block put
* vpre 13 mV under its drawn level.
* XMT and XMX carry the same current, so XM1 and XM2 both see n1 on their drains.
XP1 y pg vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; gm/ID 17.5 at 0.48 uA (tt op), pg stays 0.17 V over n1 at ss 0 C 1.71 V
XP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; same as XP1
XMT y y n1 gnd sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; lifts y one Vgs over n1 to bias the cascodes and the CTAT follower
XM1 n1 n1 gnd gnd sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gm/ID 23 at 0.48 uA (tt op), weak inversion for a CTAT n1
XM2A m2 n1 s gnd sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K = 4 units against XM1
XM2B m2 n1 s gnd sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K = 4 units against XM1
XM2C m2 n1 s gnd sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K = 4 units against XM1
XM2D m2 n1 s gnd sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; K = 4 units against XM1
XMX pg y m2 gnd sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode, same as XMT; the reference moved 2.7 % from 1.71 to 1.89 V without it, 0.7 % with it
XRB s gnd gnd sky130_fd_pr__res_high_po_0p35 l=96.2  ; 47 mV over about 97 kOhm sets the PTAT part, 0.48 uA

* START-UP
* st is high only while n1 is near gnd. XS1 then pulls current out of pg into n1.
XSP st n1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up, 0.25 uA when running (tt op)
XSN st n1 gnd gnd sky130_fd_pr__nfet_01v8 W=8 L=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; W/L four times XM1, so st stays under 20 mV at ff 70 C 1.89 V
XS1 pg st n1 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; off by -0.5 V Vgs once running

* PTAT PLUS CTAT SUM
* x follows n1 (XMF against XMT), so XRC carries a Vgs/R current with a negative tempco.
* The XRC to XRB ratio sets the zero tempco point of the sum (sweep 0 to 70 C at tt, ss, ff).
XMF pb y x gnd sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; follower, gm/ID 23 at 0.86 uA (tt op)
XRC x gnd gnd sky130_fd_pr__res_high_po_0p35 l=586  ; about 0.57 MOhm, 0.86 uA CTAT part
XMC mc n1 gnd gnd sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; PTAT copy of XM1
XMCC pb y mc gnd sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; cascode holds XMC drain at n1, as XMX does for XM2
XPS pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=11.8 L=1 m=5 ad=3.422 as=3.422 pd=24.18 ps=24.18  ; 1.34 uA at 0.023 uA/um, pb stays 0.19 V over x at ss 0 C 1.71 V

* TRIM
* Legs are gate switched, so no switch sits in the current path. Each bit is built from
* identical 8 um units: narrower units fall in another model bin and gave steps 20 % off.
XLBA vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; base leg, 18 units (0.72 of nominal): one W=155 device lies past the 100 um model bin and gave less current per um
XLBB vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBC vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBD vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBE vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBF vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBG vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBH vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBI vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBJ vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBK vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBL vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBM vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBN vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBO vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBP vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBQ vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLBR vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL0A vbn gl0 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit, 0.04 of nominal (0.2 uA)
XL1A vbn gl1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL1B vbn gl1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL2A vbn gl2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL2B vbn gl2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL2C vbn gl2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL2D vbn gl2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL3A vbn gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL3B vbn gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL3C vbn gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL3D vbn gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL3E vbn gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL3F vbn gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL3G vbn gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XL3H vbn gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XGN0 pb trim0 gl0 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; passes pb (0.7 to 1.05 V), gate static
XGP0 gl0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; parks the leg gate at vdd
XGN1 pb trim1 gl1 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XGN0
XGP1 gl1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XGP0
XGN2 pb trim2 gl2 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XGN0
XGP2 gl2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XGP0
XGN3 pb trim3 gl3 gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XGN0
XGP3 gl3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XGP0

* COLUMN SOURCE
* XDB is the write follower's unit sink at its own Vds of about 0.28 V, so vbn is the gate level
* that gives 5 uA per unit. Two cascoded units feed the pfet diode that the column source copies.
XDB e1 vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; the write sink's unit, 5.1 uA at code 8 (tt op)
XDC vbn vcasc e1 gnd sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gm/ID 21 at 5 uA (tt op), vdsat 65 mV
XCF vcasc pb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 0.47 uA untrimmed
XCB vcasc vcasc gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; gm/ID 4.4, vcasc 0.96 V puts e1 and e2 at 0.26 to 0.33 V over corners
XKB1 e2 vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit, same as XDB
XKB2 e2 vbn gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit, same as XDB
XKC1 kd vck e2 gnd sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; same as XDC
XKC2 kd vck e2 gnd sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; same as XDC
XKE vbpd run kd gnd sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; branch switch, under the cascodes so its drop does not reach the current
XPD vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 0.5 uA/um, Vsd sat about 0.15 V

* BRANCH IDLE IN THE BURST
* The column is not read while bias_en is high, so the diode branch is switched off then and
* vbp is held on its capacitors. col_en cannot do this, because it is also low before the
* first burst and vbp would then start its first readout from vdd. The branch's cascodes have
* their own gate line: on vcasc their channel charge kicked it 120 mV as the branch stopped,
* and vbn moved 5 mV through XDC for 200 ns after the burst began.
XKF vck pb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; as XCF
XKG vck vck gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XCB
XIP run bias_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; inverter, run = not bias_en
XIN run bias_en gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKH vbpd run vbph gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; hold switch, 0.47 to 0.77 V passes with 1 V of gate drive

* The column source gate is filtered at 400 kHz. The three-sample decode cancels only what
* changes slower than about 1 MHz, and the diode's own noise reached the column up to 24 MHz.
XRP vbph vbp gnd sky130_fd_pr__res_high_po_0p35 l=200  ; about 0.2 MOhm, 0.4 us with 2 pF: at 0.5 MOhm start-up took 10.6 us at ss
XCBP1 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1  ; 2 pF to vdd in all, so supply steps reach the gate and source together
XCBP2 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* The column source is never switched. The read follower's drain switch col_en stops its
* current, and the source then rests in triode with the column at vdd.
XPC1 col vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; copy of XPD, 10 uA, keeps 0.2 V below vdd
XPC2 col vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; second copy: 20 uA slews the 1 pF column at 20 mV/ns

* VBN
* vbn is never switched. Each write sink has its own bias_en switch in its drain, and
* switching vbn here, with its 1 pF, took 0.4 us to settle at ss.
XCV1 vbn gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1  ; 4 pF in all: a full-scale frame's follower swings kick vbn 0.8 mV through the sinks at 1 pF
XCV2 vbn gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1  ; the kit's MIM ignores MF, so four instances
XCV3 vbn gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XCV4 vbn gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* VBS LEGS
* vbs biases the degenerated sinks of SF1 and the CDS follower. Its legs are a copy of the vbn
* legs on the same gates, so every trim step moves both lines alike.
XSLBA vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; as XLBA
XSLBB vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBC vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBD vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBE vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBF vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBG vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBH vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBI vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBJ vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBK vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBL vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBM vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBN vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBO vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBP vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBQ vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLBR vbsr pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSL0A vbsr gl0 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; as XL0A
XSL1A vbsr gl1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL1B vbsr gl1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL2A vbsr gl2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL2B vbsr gl2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL2C vbsr gl2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL2D vbsr gl2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL3A vbsr gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL3B vbsr gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL3C vbsr gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL3D vbsr gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL3E vbsr gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL3F vbsr gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL3G vbsr gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit
XSL3H vbsr gl3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; unit

* VBS REPLICA
* One in-pixel sink unit under a fifth of its bias_en switch. The switch copy runs in triode,
* since its drain is the replica's gate, and holds the unit's drain within 0.2 V of where the
* pixel's sit.
XSE rd vdd vbsr gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; a fifth of XMen, gate at vdd as in the burst
XSU rd vbsr rs gnd sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; the pixel's unit sink
XSD rs vdd gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; the pixel's degeneration
* The line is filtered at 80 kHz. Unfiltered, the legs' noise put 104 uV at FD through the
* CDS follower's sinks, and 58 uV with the filter (tt). No current flows in XRS.
XRS vbsr vbs gnd sky130_fd_pr__res_high_po_0p35 l=500  ; about 0.5 MOhm, 2 us with 4 pF
XCS1 vbs gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1  ; 4 pF as on vbn, the same sinks kick it
XCS2 vbs gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XCS3 vbs gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XCS4 vbs gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
* The sinks' channels give up charge onto vbs as bias_en lifts their drains out of triode, and
* the filter would let that 7 mV kick relax through the whole burst. run falls as bias_en
* rises and takes the charge back.
XCK vbs run sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75 MF=1  ; 16 fF, 29 fC for 1.8 V on run

* VPRE REPLICA
* sr = Vgs of the CDS follower + 0.345 V + varactor threshold, from the untrimmed current,
* so the level shift is a resistor ratio and does not follow the trim code.
XR1 sr pb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 2.6 uA in weak inversion, keeps its current with 0.09 V across it at ss 0 C 1.71 V
XCR sr sr a a sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; CDS follower replica, own p-well, 2.1 uA against 15 uA in W=6; W=1 reads 19 mV high, taken out of XRL
XRL a b gnd sky130_fd_pr__res_high_po_0p35 l=148  ; 0.345 V dark overdrive at tt 27 C (about 0.14 MOhm), so that the boosted dark level leaves the cell switch 100 mV at fs, 1.71 V, 0 C
XVR b b gnd gnd sky130_fd_pr__nfet_01v8 W=16.6667 L=2 m=6 ad=4.833 as=4.833 pd=33.91 ps=33.91  ; varactor replica at its 0.1 uA per W=4 density
XPR g g sr sr sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; XPF's current density, about 0.2 uA/um
XGS g vcasc gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; copy of XCB, 0.47 uA
* The replica's noise is filtered by a MOS pseudo-resistor on 2 pF, at 60 Hz (tt): the 4 MOhm
* poly filter (20 kHz) left 172 of vpre's 224 uV below 20 kHz. XFR sits at zero Vds in weak
* inversion, where its conductance is its forward current over Ut. Its gate is held one Vgs of
* XFD over g at XFB's 1.4 nA, so it is 1.3 GOhm at tt (0.8 at ss, 1.8 at ff), set by a copy
* of the reference current and not by leakage. A pseudo-resistor only conducts near its
* equilibrium, so XFS shorts it until START-UP HOLD releases. XFD, XFR and XFS share one
* p-well tied to g: no junction on gf leaks to a supply, and gf settles to g.
XFBA xfb1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; bias current, 1.4 nA (tt op): four in series, since L=20 has no valid model at ss
XFBB xfb2 pb xfb1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBC xfb3 pb xfb2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBD gbg pb xfb3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFD gbg gbg g g sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; bias diode, own p-well at g
XFR gf gbg g g sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; pseudo-resistor, own p-well at g
XFS gf hold g g sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; start-up short, own p-well at g; its release steps gf 0.12 to 0.15 mV and vpre under 0.2 mV
XCG gf gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1  ; filters replica noise and holds the XPF gate against vpre steps
XCG2 gf gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1  ; second 1 pF of the filter

* VPRE BUFFER
* pfet follower: vpre = gf + Vsg(XPF). XPO sources the charge that the clamp takes.
* pb carries the reference's noise to XPO's gate, which the replica filter does not reach, so
* XPO's gate (pbo) is pb filtered as gf is (66 Hz at tt), its capacitor to vdd as XPO's source
* is. XOB's 1.4 nA flows into pb and takes 0.1 % from every pb mirror.
XOBA xob1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; bias current, as XFB
XOBB xob2 pb xob1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOBC xob3 pb xob2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOBD gbo pb xob3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOD gbo gbo pb pb sky130_fd_pr__nfet_01v8 W=10 L=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; bias diode, own p-well at pb; four times XFD for 4.8 GOhm (tt) on the smaller capacitor
XOR pbo gbo pb pb sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; pseudo-resistor, own p-well at pb
XOS pbo hold pb pb sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; start-up short, own p-well at pb
XCO pbo vdd sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1  ; 0.5 pF: pb charges it through XOS at start-up, and 2 pF took start-up from 6.0 to 7.9 us at ss
XPO vpre pbo vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1 m=25 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 6.4 uA, weak inversion so it still sources near vdd at ss
XPF gnd gf vpre vpre sky130_fd_pr__pfet_01v8 W=10 L=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; own n-well, at XPR's current density so that Vsg is the replica's; at W=20 and 4.3 uA vpre recovered from the warm-up's clamp kick so slowly that the dark level moved 0.6 mV over the burst
XCP vpre gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1  ; 2 pF in all: XPF's and XPO's own noise is about kT/C here, 65 uV at vpre with 1 pF
XCP2 vpre gnd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1  ; second 1 pF

* START-UP HOLD
* hold keeps XFS and XOS on until the reference has run for a delay longer than the 10 us
* start-up limit. The start-up sense st holds dl at gnd while n1 sits at gnd; once the
* reference runs, XHI (about 5 nA) charges XHC and the inverter drops hold 28 to 57 us after
* st falls (ss to ff, extracted, where dl's wiring adds about 0.05 pF), after the end of a
* 100 us supply ramp. Nothing in the block's inputs (bias_en, the sequencer's reset)
* releases it. Once dl reaches vdd no current flows.
XHI dl pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; small copy of XPS, off while the reference is
XHS dl st gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; the start-up sense holds dl discharged
XHC dl gnd sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1  ; 0.24 pF, the delay
XHP hold dl vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; inverter, trips at dl near 0.7 V (tt)
XHN hold dl gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends column_bias
