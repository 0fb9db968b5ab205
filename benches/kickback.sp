* Kickback of sar_core's comparator onto its floating top plates in one decision
.include ../cells/sar_core.spice

.param vdd = 1.8
.param vin = 1m

* Gear integration, because the trapezoidal rule rings on stiff nodes and the ringing reads as kick
.option method=gear

* The operating point holds the plates at VCM, so a short sampling phase does. SAMPLE falls half a
* period before a clock edge, as in a conversion, and the plates are then left to settle for 32 ns,
* so the start levels' own settling does not read as kick.
.param t_fall = 8n
.param t_decide = 40n
.param t_reset = 48n
.param t_next = 56n
.param t_edge = 20p
.csparam t_decide = t_decide
.csparam t_reset = t_reset
.csparam t_next = t_next
.csparam vin = vin

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd}
Vcm vcm 0 {vdd / 2}
Vsample sample 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 100p} 0)
Vclk clk 0 pulse(0 {vdd} {t_decide} {t_edge} {t_edge} {t_reset - t_decide} 1)
Vclkb clkb 0 pulse({vdd} 0 {t_decide} {t_edge} {t_edge} {t_reset - t_decide} 1)

* Ideal input sampling switches of the bench, standing in for the converter's own. They open 100 ps
* before SAMPLE falls, so the plates keep the input while the top-plate switches open.
Vinp inp 0 {vdd / 2 + vin / 2}
Vinn inn 0 {vdd / 2 - vin / 2}
Vtrack track 0 pwl(0 1 {t_fall - 100p} 1 {t_fall} 0)
.model track_switch sw vt=0.5 vh=0 ron=10 roff=1e12
Spa1 inp bpa1 track 0 track_switch
Spb1 inp bpb1 track 0 track_switch
Sna1 inn bna1 track 0 track_switch
Snb1 inn bnb1 track 0 track_switch
Spa2 inp bpa2 track 0 track_switch
Spb2 inp bpb2 track 0 track_switch
Sna2 inn bna2 track 0 track_switch
Snb2 inn bnb2 track 0 track_switch
Sp3 inp bp3 track 0 track_switch
Sn3 inn bn3 track 0 track_switch
Sp4 inp bp4 track 0 track_switch
Sn4 inn bn4 track 0 track_switch
Sp5 inp bp5 track 0 track_switch
Sn5 inn bn5 track 0 track_switch
Sp6 inp bp6 track 0 track_switch
Sn6 inn bn6 track 0 track_switch
Sp7 inp bp7 track 0 track_switch
Sn7 inn bn7 track 0 track_switch
Sp8 inp bp8 track 0 track_switch
Sn8 inn bn8 track 0 track_switch
Sp9 inp bp9 track 0 track_switch
Sn9 inn bn9 track 0 track_switch
Sp10 inp bp10 track 0 track_switch
Sn10 inn bn10 track 0 track_switch
Spt inp bpt track 0 track_switch
Snt inn bnt track 0 track_switch

* Driver controls at the start levels: low puts VREF on the plate (half A and the monotonic groups),
* high puts VSS (half B and the termination)
Vdpa1 dpa1 0 0
Vdpb1 dpb1 0 {vdd}
Vdna1 dna1 0 0
Vdnb1 dnb1 0 {vdd}
Vdpa2 dpa2 0 0
Vdpb2 dpb2 0 {vdd}
Vdna2 dna2 0 0
Vdnb2 dnb2 0 {vdd}
Vdp3 dp3 0 0
Vdn3 dn3 0 0
Vdp4 dp4 0 0
Vdn4 dn4 0 0
Vdp5 dp5 0 0
Vdn5 dn5 0 0
Vdp6 dp6 0 0
Vdn6 dn6 0 0
Vdp7 dp7 0 0
Vdn7 dn7 0 0
Vdp8 dp8 0 0
Vdn8 dn8 0 0
Vdp9 dp9 0 0
Vdn9 dn9 0 0
Vdp10 dp10 0 0
Vdn10 dn10 0 0
Vdpt dpt 0 {vdd}
Vdnt dnt 0 {vdd}

Xdut bpa1 bpb1 bna1 bnb1 bpa2 bpb2 bna2 bnb2 bp3 bn3 bp4 bn4 bp5 bn5 bp6 bn6 bp7 bn7 bp8 bn8 bp9 bn9 bp10 bn10 bpt bnt
+ vcm vref sample
+ dpa1 dpb1 dna1 dnb1 dpa2 dpb2 dna2 dnb2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7 dp8 dn8 dp9 dn9 dp10 dn10 dpt dnt
+ clk clkb outp outn vdd vss sar_core

* Load of a logic gate and its wire on each output
Cloadp outp vss 10f
Cloadn outn vss 10f

.control
* The kick's sharpest edges last about 100 ps, and a 20 ps step reads their peak within 1 %
tran 20p $&t_next
let half = v(vdd)[0] / 2
let diff = v(xdut.topp) - v(xdut.topn)
let common = (v(xdut.topp) + v(xdut.topn)) / 2
let valid = 1

* Take the plates' levels at the clock edge as the reference
meas tran diff_edge find diff at = $&t_decide
meas tran common_edge find common at = $&t_decide
let sampled_mv = diff_edge * 1e3
let common_fraction = common_edge / v(vdd)[0]
echo "kickback: plates before the decision, differential $&sampled_mv mV, common mode $&common_fraction of VDD"

* Check the floating plates hold the sampled input. Bottom-plate sampling inverts it, and the
* top-plate parasitic scales it by a little less than one.
let held = -diff_edge / vin
if held < 0.5
  echo "kickback: the top plates hold $&held of the sampled input, not near 1; they are not floating"
  let valid = 0
end
if held > 1.5
  echo "kickback: the top plates hold $&held of the sampled input, far more than the array can give"
  let valid = 0
end

* Check both outputs reset before the edge, exactly one falls in the decision, and both reset again
let t_read = t_reset - 0.1n
meas tran outp_edge find v(outp) at = $&t_decide
meas tran outn_edge find v(outn) at = $&t_decide
meas tran outp_decided find v(outp) at = $&t_read
meas tran outn_decided find v(outn) at = $&t_read
meas tran outp_next find v(outp) at = $&t_next
meas tran outn_next find v(outn) at = $&t_next
if outp_edge < half
  echo "kickback: OUTP is low before the clock edge"
  let valid = 0
end
if outn_edge < half
  echo "kickback: OUTN is low before the clock edge"
  let valid = 0
end
let fallen = 0
if outp_decided < half
  let fallen = fallen + 1
end
if outn_decided < half
  let fallen = fallen + 1
end
if fallen = 0
  echo "kickback: neither output fell in the decision"
  let valid = 0
end
if fallen = 2
  echo "kickback: both outputs fell in the decision"
  let valid = 0
end
if outp_next < half
  echo "kickback: OUTP is not reset at the next clock edge"
  let valid = 0
end
if outn_next < half
  echo "kickback: OUTN is not reset at the next clock edge"
  let valid = 0
end

* Peaks in the decision (CLK high) and in the reset that follows, against the levels at the edge
meas tran diff_high max diff from = $&t_decide to = $&t_reset
meas tran diff_low min diff from = $&t_decide to = $&t_reset
meas tran common_high max common from = $&t_decide to = $&t_reset
meas tran common_low min common from = $&t_decide to = $&t_reset
meas tran reset_high max diff from = $&t_reset to = $&t_next
meas tran reset_low min diff from = $&t_reset to = $&t_next
meas tran reset_common_high max common from = $&t_reset to = $&t_next
meas tran reset_common_low min common from = $&t_reset to = $&t_next
meas tran diff_end find diff at = $&t_next
let rise_mv = (diff_high - diff_edge) * 1e3
let fall_mv = (diff_edge - diff_low) * 1e3
let up_mv = (common_high - common_edge) * 1e3
let down_mv = (common_edge - common_low) * 1e3
let reset_rise_mv = (reset_high - diff_edge) * 1e3
let reset_fall_mv = (diff_edge - reset_low) * 1e3
let reset_up_mv = (reset_common_high - common_edge) * 1e3
let reset_down_mv = (common_edge - reset_common_low) * 1e3
let residue_mv = (diff_end - diff_edge) * 1e3
echo "kickback: decision, differential +$&rise_mv mV and -$&fall_mv mV, common mode +$&up_mv mV and -$&down_mv mV"
echo "kickback: reset, differential +$&reset_rise_mv mV and -$&reset_fall_mv mV, common mode +$&reset_up_mv mV and -$&reset_down_mv mV"
echo "kickback: residue at the next clock edge $&residue_mv mV"

if valid = 1
  let kick_mv = rise_mv
  if fall_mv > rise_mv
    let kick_mv = fall_mv
  end
  let kick_cm_mv = up_mv
  if down_mv > up_mv
    let kick_cm_mv = down_mv
  end
  let kick_reset_mv = reset_rise_mv
  if reset_fall_mv > reset_rise_mv
    let kick_reset_mv = reset_fall_mv
  end
  let kick_reset_cm_mv = reset_up_mv
  if reset_down_mv > reset_up_mv
    let kick_reset_cm_mv = reset_down_mv
  end
  let kick_residue_mv = abs(residue_mv)
  print sampled_mv
  print kick_cm_mv kick_reset_mv kick_reset_cm_mv kick_residue_mv
  print kick_mv
end
.endc
.end
