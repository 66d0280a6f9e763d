Crossings
=========

Each block's shortest bench, run once outside CI with the transistors at one
end and the poly resistors and MIM capacitors at the other (the corners of
``signoff/crossings.toml``): ``ss_cold_rlow`` and ``ss_hot_rlow`` (ss
transistors, resistors and capacitors low), ``ff_hot_rhigh`` and
``ff_cold_rhigh`` (ff transistors, resistors and capacitors high), each at
1.62 and 1.98 V and at -40 and 85 C where the bench's rows sweep them
(``make crossings``, which runs ``signoff sim signoff/crossings.toml BENCH
--corner ss_cold_rlow,ss_hot_rlow,ff_hot_rhigh,ff_cold_rhigh --samples 0``).
Slow and cold at 1.62 V and fast and hot at 1.62 V are also points of every
read row in CI.

``blk_wldrv`` (one run a corner, at 1.62 V)
  WL, PRE and PSG rise 0.59 to 1.15 ns, fall 0.59 to 0.94 ns; 0.52 to
  0.53 pC from VH for a WL and PRE rise and fall; idle and power-down current
  below 11 nA. Met.

``blk_vgen`` (the 16 points; ``signoff sim signoff/crossings.toml blk_vgen``, 2026-12-25, with VPSG's flipped follower)
  VBLP within 8.2 mV of VDD/2 (6.9 mV with ``fast`` high); VPSG within
  38.1 mV of its replica target (ss, low resistors, -40 C, 1.98 V; 46.2 mV
  with ``fast`` high, ff, high resistors, 85 C, 1.62 V), and 16.7 mV lower
  under a 4 uA load. Rows ``vgen_ref_startup`` 359 to 897 ns (at most
  1500), ``vgen_loop_n_step`` at most 0.26 %, ``vgen_loop_p_step`` 13 to
  21 % and ``vgen_loop_psg_step`` at most 5.7 % (each at most 30). Met.

``blk_pump_pd`` (one run a corner)
  Pump and detector in power-down with VPP charged: 0.08 to 0.33 nA. With
  VPP at 0 (power-up with PD high): 0.17 nA (ss, low resistors, -40 C),
  64 nA (ss, 85 C), 203 nA (ff, high resistors, 85 C), 1.0 nA (ff, -40 C):
  above the pump's 50 nA share at hot, listed in ``signoff/pending``
  (``pump-pd-vpp0``); the slice's own ``pd_current`` (VPP decaying from its
  level) is met.

``blk_core`` (the 16 points, extracted core; ``signoff sim signoff/crossings.toml blk_core``, 2026-12-25, with the SA/SAB equaliser and the 6 x 2 boost capacitors)
  No wrong bit, restore within 35.5 mV, the boost above VDD 361.2 mV or
  more (ss, low resistors, 85 C, 1.62 V; ``core_boost`` at least 300). The
  bench's points set the temperature, so ss_hot_rlow and ff_cold_rhigh give
  the same figures as ss_cold_rlow and ff_hot_rhigh. Met.
