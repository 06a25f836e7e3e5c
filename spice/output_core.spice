* ============================================================================
* output_core.spice  npn13G2 cascode output stage with ballast bias
* ============================================================================

.subckt output_core out_p out_n in_p in_n bias cb_p cb_n emit_p emit_n ref hb vcc gnd en

* ----------------------------------------------------------------------------
* RF cells, p side
* ----------------------------------------------------------------------------
* Each cell has its own cascode-base bypass and damper beside it, so its
* strap is a few micrometres of drawn metal.
XQLP1   mid_p1  in_p    ex_p1   gnd  npn13G2 Nx=4         $ 3.4 mA idle at tt, 3.6 mA at slow_hot
XRBP1A  ex_p1   emit_p  gnd          rppd w=10u l=0.5u b=0  $ four 20 ohm segments, 5 ohm ballast
XRBP1B  ex_p1   emit_p  gnd          rppd w=10u l=0.5u b=0
XRBP1C  ex_p1   emit_p  gnd          rppd w=10u l=0.5u b=0
XRBP1D  ex_p1   emit_p  gnd          rppd w=10u l=0.5u b=0
XQCP1   out_p   cb_p    mid_p1  gnd  npn13G2 Nx=4         $ matches lower device
XCBP1   cb_p    gnd     gnd          cap_rfcmim w=16u l=16u  $ 0.4 pF, series resonance near 70 GHz
XRDP1   cb_p    dmp_p1  gnd          rppd w=20u l=0.5u b=0  $ 10 ohm, about twice the bypass resonance impedance
XCDP1   dmp_p1  gnd     gnd          cap_rfcmim w=10u l=10u  $ damper capacitor

XQLP2   mid_p2  in_p    ex_p2   gnd  npn13G2 Nx=4
XRBP2A  ex_p2   emit_p  gnd          rppd w=10u l=0.5u b=0
XRBP2B  ex_p2   emit_p  gnd          rppd w=10u l=0.5u b=0
XRBP2C  ex_p2   emit_p  gnd          rppd w=10u l=0.5u b=0
XRBP2D  ex_p2   emit_p  gnd          rppd w=10u l=0.5u b=0
XQCP2   out_p   cb_p    mid_p2  gnd  npn13G2 Nx=4
XCBP2   cb_p    gnd     gnd          cap_rfcmim w=16u l=16u
XRDP2   cb_p    dmp_p2  gnd          rppd w=20u l=0.5u b=0
XCDP2   dmp_p2  gnd     gnd          cap_rfcmim w=10u l=10u

XQLP3   mid_p3  in_p    ex_p3   gnd  npn13G2 Nx=4
XRBP3A  ex_p3   emit_p  gnd          rppd w=10u l=0.5u b=0
XRBP3B  ex_p3   emit_p  gnd          rppd w=10u l=0.5u b=0
XRBP3C  ex_p3   emit_p  gnd          rppd w=10u l=0.5u b=0
XRBP3D  ex_p3   emit_p  gnd          rppd w=10u l=0.5u b=0
XQCP3   out_p   cb_p    mid_p3  gnd  npn13G2 Nx=4
XCBP3   cb_p    gnd     gnd          cap_rfcmim w=16u l=16u
XRDP3   cb_p    dmp_p3  gnd          rppd w=20u l=0.5u b=0
XCDP3   dmp_p3  gnd     gnd          cap_rfcmim w=10u l=10u

* Odd-mode resistors: each joins the base strips of two neighbouring cells,
* whose base paths meet only at the input bus, so in this netlist both ends
* are in_p. Under drive the cells move together and these carry nothing; the
* outer cells ringing against each other through their own paths meet them.
XROP12  in_p    in_p    gnd          rsil w=0.5u l=0.5u b=0  $ 25 ohm, about the path reactance of two cells near 320 GHz
XROP23  in_p    in_p    gnd          rsil w=0.5u l=0.5u b=0

* ----------------------------------------------------------------------------
* RF cells, n side
* ----------------------------------------------------------------------------
XQLN1   mid_n1  in_n    ex_n1   gnd  npn13G2 Nx=4
XRBN1A  ex_n1   emit_n  gnd          rppd w=10u l=0.5u b=0
XRBN1B  ex_n1   emit_n  gnd          rppd w=10u l=0.5u b=0
XRBN1C  ex_n1   emit_n  gnd          rppd w=10u l=0.5u b=0
XRBN1D  ex_n1   emit_n  gnd          rppd w=10u l=0.5u b=0
XQCN1   out_n   cb_n    mid_n1  gnd  npn13G2 Nx=4
XCBN1   cb_n    gnd     gnd          cap_rfcmim w=16u l=16u
XRDN1   cb_n    dmp_n1  gnd          rppd w=20u l=0.5u b=0
XCDN1   dmp_n1  gnd     gnd          cap_rfcmim w=10u l=10u

XQLN2   mid_n2  in_n    ex_n2   gnd  npn13G2 Nx=4
XRBN2A  ex_n2   emit_n  gnd          rppd w=10u l=0.5u b=0
XRBN2B  ex_n2   emit_n  gnd          rppd w=10u l=0.5u b=0
XRBN2C  ex_n2   emit_n  gnd          rppd w=10u l=0.5u b=0
XRBN2D  ex_n2   emit_n  gnd          rppd w=10u l=0.5u b=0
XQCN2   out_n   cb_n    mid_n2  gnd  npn13G2 Nx=4
XCBN2   cb_n    gnd     gnd          cap_rfcmim w=16u l=16u
XRDN2   cb_n    dmp_n2  gnd          rppd w=20u l=0.5u b=0
XCDN2   dmp_n2  gnd     gnd          cap_rfcmim w=10u l=10u

XQLN3   mid_n3  in_n    ex_n3   gnd  npn13G2 Nx=4
XRBN3A  ex_n3   emit_n  gnd          rppd w=10u l=0.5u b=0
XRBN3B  ex_n3   emit_n  gnd          rppd w=10u l=0.5u b=0
XRBN3C  ex_n3   emit_n  gnd          rppd w=10u l=0.5u b=0
XRBN3D  ex_n3   emit_n  gnd          rppd w=10u l=0.5u b=0
XQCN3   out_n   cb_n    mid_n3  gnd  npn13G2 Nx=4
XCBN3   cb_n    gnd     gnd          cap_rfcmim w=16u l=16u
XRDN3   cb_n    dmp_n3  gnd          rppd w=20u l=0.5u b=0
XCDN3   dmp_n3  gnd     gnd          cap_rfcmim w=10u l=10u

XRON12  in_n    in_n    gnd          rsil w=0.5u l=0.5u b=0
XRON23  in_n    in_n    gnd          rsil w=0.5u l=0.5u b=0

* ----------------------------------------------------------------------------
* Beta-helper mirror
* ----------------------------------------------------------------------------
* The reference is one quarter of a cell at about the same current density. A
* collector resistor holds its VCE near the cells', because a reference at two
* VBE heats more. The replica ballast is an rppd at the cells' sheet in series
* with an rsil, whose 3100 ppm/K raises the replica's drop with temperature,
* so the ratio rises from about 22.8 at -40 C to 24.2 at 27 C and 25.5 at
* 125 C with the 760 uA reference. That keeps the quiescent power at the
* typical corner low and the current that PAE needs at slow_hot, within the
* core's 22.5 to 26 band. The collector resistor must leave the reference out
* of saturation at slow_hot, where VBE is lowest and rppd highest: 1.9 kohm
* left 0.18 V of VCE there at 650 uA.
XRCOL   ref     ref_c   gnd     rppd w=1u l=4.2u b=0      $ 1.2 kohm
XQREF   ref_c   bias    ref_ex  gnd  npn13G2 Nx=1         $ one quarter of a cell
XRREF   ref_ex  rep_m   gnd     rppd w=25u l=0.5u b=0     $ 8 ohm at the cells' sheet
XRRSL   rep_m   gnd     gnd     rsil w=1u l=1.1u b=0      $ 16 ohm, 3100 ppm/K tilts the ratio up with temperature
XRHLP   vcc     hlp_c   gnd     rppd w=0.5u l=4u b=0      $ 2.4 kohm, keeps the helper's VCB below avalanche
XQHLP   hlp_c   hb      bias    gnd  npn13G2 Nx=1         $ carries bleed plus base currents

* bleed
* The bleed is a diode-connected device rather than a plain resistor, so with
* en low it mirrors the bias-line trickle into the RF cells at a fixed ratio.
XRBLD   bias    bleed   gnd     rppd w=1u l=1.5u b=0      $ 460 ohm, sets about 100 uA
XQBLD   bleed   bleed   gnd     gnd  npn13G2 Nx=1        $ 1:24 against the RF units

* loop compensation
XCREF   ref     ref_rc  cap_cmim w=40u l=40u              $ 2.4 pF dominant pole
XRREFC  ref_rc  gnd     gnd     rppd w=2u l=1.5u b=0      $ 230 ohm zero for phase margin

* ----------------------------------------------------------------------------
* Enable and trickle
* ----------------------------------------------------------------------------
XRINV   vcc     en_b    gnd     rhigh w=0.5u l=67u b=0    $ 200 kohm, 12 uA with en high
XMINV   en_b    en      gnd     gnd  sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                     $ pulls en_b low at 1.08 V
XMOFF   ref     en_b    gnd     gnd  sg13_hv_nmos w=4u l=0.45u ng=2
+ as=1.36p ad=1.36p ps=9.36u pd=9.36u                     $ sinks the reference current

* A trickle of a few microamperes is kept in every state because the
* self-heating HBT model stalls when a run starts from zero current.
XRTRB   vcc     bias    gnd     rhigh w=0.5u l=338u b=0   $ 1 Mohm, trickle with en low
XRTRR   vcc     ref     gnd     rhigh w=0.5u l=338u b=0   $ 1 Mohm, trickle with no reference

* ----------------------------------------------------------------------------
* Cascode base
* ----------------------------------------------------------------------------
* The follower base sits on three diodes and a share resistor, fed from vcc,
* so the cascode base falls with VBE at hot corners and rises towards vcc
* where the diodes run short of current at the cold ones. Each diode has its
* collector on its base, so none of them sees avalanche. Each half's cascode
* base has its own feed resistor, and each cell its own bypass.
XRCB1   vcc     cb_ref  gnd     rhigh w=0.5u l=2.5u b=0   $ 7.5 kohm feed
XRCB2   cb_ref  cb_mul  gnd     rppd w=1u l=2.5u b=0      $ 0.72 kohm share
XQST1   cb_mul  cb_mul  cb_s1   gnd  npn13G2 Nx=1         $ diode stack
XQST2   cb_s1   cb_s1   cb_s2   gnd  npn13G2 Nx=1
XQST3   cb_s2   cb_s2   gnd     gnd  npn13G2 Nx=1
XQFOL   vcc     cb_ref  cb_dc   gnd  npn13G2 Nx=4         $ low VBE at 0.1 to 0.35 mA
XRFOL   cb_dc   gnd     gnd     rhigh w=1u l=3.2u  b=0    $ 4.7 kohm, 300 uA pull-down
XRCBP   cb_dc   cb_p    gnd     rppd w=6u l=0.5u b=0      $ 33 ohm, holds the base as the cascodes saturate
XRCBN   cb_dc   cb_n    gnd     rppd w=6u l=0.5u b=0      $ 33 ohm, n half feed

.ends output_core
