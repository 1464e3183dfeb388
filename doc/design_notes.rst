Stillo design notes
===================

1 Failures met
--------------

The failures below were met while the first cut was put together, each with
its cause and fix.

1.1 Counter doubled under d_cosim
  A counter clocked through an adc_bridge with in_low 0.5 V and in_high 0.6 V
  counted two edges for each clock edge. The bridge passes each edge through x,
  and Icarus takes both 0 to x and x to 1 as a posedge. The converter's bridge
  has in_low equal to in_high (0.6 V).

1.2 Converter operating point
  The first transient operating point of the whole converter fails at tt with
  every node at nan. A reset that left the top plate floating was one cause,
  so reset now leaves the array tracking with rst_top high. The operating point
  still failed at tt and ss_cold. The convert bench now ramps vdda, vref and en
  from zero in 100 ns, so the operating point is trivial, and releases reset
  after 3 us, when the vcm network has charged. function_typical then passes
  (convert, tt, schematic, signoff sim on 2026-12-22).

1.3 Equalize generator current
  The RC delay of the equalize pulse generator charges 150 fF every clock
  cycle, which put the pre-amplifier's low-bias current at 5.2 uA against a
  4 uA budget. The generator is now gated by boost, since decisions are only
  made while the pre-amplifier is boosted (1.08 uA low bias, preamp bench, tt).

1.4 Testbench keyword
  A task variable named before did not compile in Icarus, because before is a
  SystemVerilog keyword. It was renamed.

1.5 Bias off current at ff_hot
  With en low, the bias generator drew 72 nA at ff_hot against a 20 nA
  budget. The power-down clamp holds pgate at vdda, and the four XMN2 devices
  leaked 60 nA from it. XMN3 now stacks on XMN2 and is off in power-down, and
  the start-up device XMS1 is smaller (16.5 nA at ff_hot, startup bench).

1.6 Bias settling after enable
  The bias current reaches 2% of its final value 294 ns after en rises at tt,
  380 ns at ss_cold and 348 ns at ff_hot, which meets the startup row
  (400 ns) but not the 300 ns block budget. The start-up kick overshoots, and
  the last few percent settle with a time constant of about 100 ns, set by
  the gates of the pre-amplifier's tail mirrors on nbias inside the
  beta-multiplier loop. This is open.

2 Simulation cost
-----------------

The convert bench simulates 12.45 us of the whole converter at tt in 316 s
of wall time on one ngspice thread (signoff sim, 2026-12-22), about 25 s per
simulated microsecond. The CI wall time is not recorded yet.
