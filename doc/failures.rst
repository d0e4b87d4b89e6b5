Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and the fix
that now stands.

Lower folding nodes at 75 mV
  The NMOS cascode bias diode (bn_casc) was drawn as wide as the cascodes, so it sat a
  threshold too low and pressed M15 and M16 into deep triode. The diode is now 1u/8u, a
  narrow long device that puts the folding nodes near 0.25 V.

Upper folding nodes 0.18 V below vdd
  The PMOS cascode bias diode (bp_casc) had the same fault mirrored, leaving M11 and M12
  without saturation margin. It is now 1u/3.3u, which places the nodes about 0.25 V below
  vdd.

Operating points that do not converge
  Newton iteration, gmin stepping and source stepping failed at about a quarter of the
  loop bench's input levels at tt, and at -40 C each level took 20 s or more before ngspice
  fell back to a transient. The loop bench and the trim readings now take every DC point
  from a transient from zero with the sources on, which is how the macro powers up, and
  check that the floating current and the tails came up in their normal state.

Trim DAC still dark in the DC point
  The unit gates of the DAC hold about 8 pF and are charged by the 40 nA master current, so
  the 10 us transient that ngspice uses by default for its operating point left the DAC
  off, and every trim code read the same error. The trim readings now run 300 us, three
  times what the DAC needs at tt. The same slow charge delays the trimmed offset after
  power-up, which the startup bench does not cover yet because it runs at code 0.

Transient start with a 1 us step
  Two of 20 mismatch samples stopped with 'timestep too small' on the ibias node when the
  start transient used a 1 us step. It now uses 0.5 us, and a reading that still stops is
  run once more with 50 ns.

Trim codes that changed nothing
  ngspice's ``alterparam`` took only the first of several parameters given on one line, so
  the trim bits after bit 0 were never set. Each reading now writes its code into its own
  deck.

Loop gain sweep starting above the dominant pole
  At ff_cold the DC gain is so high that the dominant pole sits below 1 kHz, and the phase
  at the first point of a sweep from 1 kHz was already -90 degrees, so the measurement
  could not tell the sign of the loop gain. The sweep now starts at 10 mHz.
