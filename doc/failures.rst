Design failures
===============

Each note gives what failed, its cause and the fix.

Low DC gain of the first fdda
-----------------------------

The first unit had a single output device on each side (MD in nfet_01v8_lvt at
L = 0.5 um, MU in pfet_01v8 at L = 2 um). Its .ac showed the integrator's phase
at 400 kHz at -83 degrees, a pole near 50 kHz and a DC gain of about 3.

The cause was MD. It must match MLN, whose L is kept short for the pole at
nodes X, so its output resistance is only a few megohms at 3 uA.

We cascoded both output devices (MCN and MCP, gates at VCN and VCP from the bias
cell). In the same scratch .ac run, the DC gain of a unit rose to about 39 dB.

Output common mode 40 to 55 mV high
-----------------------------------

With MDC in the cmfb at L = 0.5 um, the output common mode settled 44 to 55 mV
above VCM at typical. The cmfb diode MUC and the fdda's MU sat at different
drain voltages, and MDC's short channel made its current depend on VCMC.

We lengthened the cmfb load and MDC to L = 1 um and sized MDC to carry one fdda
output side's current at balance. The offset fell below 1 mV at typical.

Narrow mirror units in the trim mirror
--------------------------------------

The first trim mirror used 0.5 um wide units against a 2 um wide reference
diode. The tails ran at 3.7 uA instead of 1.5 uA, because narrow pfet_01v8
devices have another threshold. Every mirror in the bias cell now uses the same
1 um by 4 um unit as the reference diode.

MLN cut off at the DAC step
---------------------------

With the degeneration first chosen (D near 3), the dc bench showed the least MLN
current of int1 at about 2 nA out of 3 uA. The undegenerated share of pair B's
step reached more than the (1-alpha)/(1+alpha) the load can pass.

We tripled the degeneration (D near 7), which also took HD3 at 0.3 V peak from
-48 to about -70 dBc, and halved the MIM unit to keep the loop coefficients. The
least MLN current then rose only to about 40 nA. That minimum falls just after
the DAC edges, where the bulk junctions of pair B couple the 0.6 V step into the
sources and drains, so the remaining dip is a transient of a few nanoseconds.
It is recorded, and the conversion row holds at typical.
