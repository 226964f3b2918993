# Design failures

Each failure met while designing Alom, with its cause and fix. Runs are named as the command or deck
that showed them; "block deck" means `benches/blocks/run.sh benches/blocks/NAME.sp CORNER`.

## Tuning path (rdac_int, lpf_int, rdac_prop, lpf_prop, pmux)

- **pmux through the real filters settled in 0.68 ns and dipped the upper level 8.5 %** (block deck
  pmux, tt, first lpf_prop with 40 fF + 40 fF). Cause: the three stages' vtp gates (about 3.5 fF)
  share charge with a small filter capacitance at every decision. Fix: lpf_prop's capacitors raised to
  0.4 pF in all and the prop RDAC's switches to 48/36 fins; the dip is now 1.3 % and the level settles
  to 1 % in 145 ps (block deck pmux, tt). A kp change still settles within one reference period, since
  it sees only the string's neighbouring taps (about 1 kohm).
- **rdac_prop's output resistance read 7.6 kohm instead of 3.7 kohm** (block deck rdac_prop, tt).
  Cause: the deck drove test current into both outputs at once, adding the shared string's mutual
  resistance. Fix: one output at a time.
- **A two-pole fit of lpf_prop gave a second pole of 0** (block deck rdac_prop). Cause: the second pole
  sits near 10 GHz, beyond the fit. Fix: the dominant pole is read from the kp step's time constant and
  the supply path's -3 dB point.
- **Deck faults** (block decks, while writing them): poles divided by 2 pi twice; ngspice vectors lost
  at `reset` (values now kept in `set` variables); `$k` followed by a suffix needs `{$k}`; ngspice's
  `pz` gave up after 351 trials on this netlist, so poles come from AC responses instead.
