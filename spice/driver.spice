* ============================================================================
* driver.spice  npn13G2 cascode driver with beta-helper bias
* ============================================================================

.subckt driver out_p out_n in_p in_n bias cb_p cb_n emit_p emit_n ref hb vcc gnd en

* ----------------------------------------------------------------------------
* RF pair
* ----------------------------------------------------------------------------
XQ1     mid_p   in_p    ex_p    gnd  npn13G2 Nx=4        $ 4 mA, near peak fT
XRE1    ex_p    emit_p  gnd     rppd w=20u l=0.5u b=0     $ 10 ohm degeneration sets the gain
XQ3     out_p   cb_p    mid_p   gnd  npn13G2 Nx=4        $ matches lower device

XQ2     mid_n   in_n    ex_n    gnd  npn13G2 Nx=4        $ 4 mA, near peak fT
XRE2    ex_n    emit_n  gnd     rppd w=20u l=0.5u b=0     $ 10 ohm degeneration sets the gain
XQ4     out_n   cb_n    mid_n   gnd  npn13G2 Nx=4        $ matches lower device

* ----------------------------------------------------------------------------
* Gain-setting loads
* ----------------------------------------------------------------------------
* The collector load is light, because it takes drive that the output stage
* needs at its P1dB (460 ohm cost about 1.3 points of PAE at slow_hot). Some
* load stays, because with none the driver's output conductance seen from the
* output bases turns negative at 60 GHz (-0.37 mS at slow_hot). The rppd
* below is about 3.9 kohm by the kit's sheet and head resistance.
XRIN    in_p    in_n    gnd     rppd w=1u l=0.5u b=0      $ 200 ohm across the X1 secondary
XROUT   out_p   out_n   gnd     rppd w=1u l=15u b=0       $ 3.9 kohm across the X2 primary

* ----------------------------------------------------------------------------
* Beta-helper mirror
* ----------------------------------------------------------------------------
* The reference runs at the RF devices' current density, one quarter of their
* area. Its emitter resistor is an rsil, whose 3100 ppm/K raises the stage
* current with temperature (about 6.9 mA at 27 C and 7.8 mA at slow_hot), so
* the quiescent power at the typical corner and the gain spread over
* temperature both fall. A collector resistor holds its VCE near the RF
* pair's, because a reference at two VBE heats more and overshoots the stage
* current by 10% at fast_cold as it warms after en.
XRCOL   ref     ref_c   gnd     rppd w=1u l=3u b=0        $ 850 ohm, reference VCE near the RF pair's
XQREF   ref_c   bias    ref_ex  gnd  npn13G2 Nx=1        $ one quarter of an RF device
XRREF   ref_ex  gnd     gnd     rsil w=1u l=2.8u b=0      $ 29 ohm, 3100 ppm/K tilts the stage current up with temperature
XRHLP   vcc     hlp_c   gnd     rppd w=0.5u l=4u b=0      $ 2.4 kohm, keeps the helper's VCB below avalanche
XQHLP   hlp_c   hb      bias    gnd  npn13G2 Nx=1        $ carries bleed plus base currents

* bleed
XRBLD   bias    bleed   gnd     rppd w=1u l=1.5u b=0      $ 460 ohm, sets about 100 uA
XQBLD   bleed   bleed   gnd     gnd  npn13G2 Nx=1        $ mirrors the off-state trickle at 1:8

* loop compensation
XCREF   ref     ref_rc  cap_cmim w=40u l=40u              $ 2.4 pF dominant pole
XRREFC  ref_rc  gnd     gnd     rppd w=2u l=1.5u b=0      $ 230 ohm zero for phase margin

* ----------------------------------------------------------------------------
* Enable and trickle
* ----------------------------------------------------------------------------
XRINV   vcc     en_b    gnd     rhigh w=0.5u l=67u b=0    $ 200 kohm, 12 uA with en high
XMINV   en_b    en      gnd     gnd  sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                     $ pulls en_b low at 1.08 V
XMOFF   ref     en_b    gnd     gnd  sg13_hv_nmos w=8u l=0.45u ng=2
+ as=2.72p ad=2.72p ps=17.36u pd=17.36u                   $ sinks the 1 mA reference

* A trickle of a few microamperes is kept in every state because the
* self-heating HBT model stalls when a run starts from zero current.
XRTRB   vcc     bias    gnd     rhigh w=0.5u l=338u b=0   $ 1 Mohm, trickle with en low
XRTRR   vcc     ref     gnd     rhigh w=0.5u l=338u b=0   $ 1 Mohm, trickle with no reference

* ----------------------------------------------------------------------------
* Cascode base
* ----------------------------------------------------------------------------
* The follower base sits on three diodes and a share resistor, fed from vcc,
* as in the output core. Each half's cascode base is fed through its own
* resistor, so the halves meet only at the follower and each keeps its own
* bypass outside the block.
XRCB1   vcc     cb_ref  gnd     rhigh w=0.5u l=5u   b=0   $ 15 kohm feed
XRCB2   cb_ref  cb_mul  gnd     rhigh w=0.5u l=5.8u b=0   $ 16 kohm share, cb near 1.45 V at slow_hot
XQST1   cb_mul  cb_mul  cb_s1   gnd  npn13G2 Nx=1        $ diode stack
XQST2   cb_s1   cb_s1   cb_s2   gnd  npn13G2 Nx=1
XQST3   cb_s2   cb_s2   gnd     gnd  npn13G2 Nx=1
XQFOL   vcc     cb_ref  cb_dc   gnd  npn13G2 Nx=4        $ low VBE at 0.1 to 0.35 mA
XRFOL   cb_dc   gnd     gnd     rhigh w=1u l=4.8u  b=0    $ 7 kohm, 200 uA pull-down
XRCBP   cb_dc   cb_p    gnd     rppd w=2u l=0.5u b=0      $ 100 ohm, p half feed
XRCBN   cb_dc   cb_n    gnd     rppd w=2u l=0.5u b=0      $ 100 ohm, n half feed

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
CWBIAS  bias    gnd     5f
CWCBP   cb_p    gnd     3f
CWCBN   cb_n    gnd     3f
CWREF   ref     gnd     2f
CWOUTP  out_p   gnd     3f
CWOUTN  out_n   gnd     3f
CWINP   in_p    gnd     3f
CWINN   in_n    gnd     3f

.ends driver
