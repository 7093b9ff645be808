Sizing loop
===========

The sizing loop is not written yet. This page holds the rules that its evaluator must apply, so that they are in place before the code is.

A candidate is one size vector of one flop, built into its own layout, extracted by ``signoff extract`` and simulated at tt and ss. It is valid only when all of these hold:

* drc and lvs are clean.
* Q takes 1 and 0 after a single rising edge of CLK, with 20 ps D and CLK ramps and 5 fF on Q, at tt and ss.
* Q holds both values, with D opposite to Q, while CLK falls at the slowest slew that the Liberty characterises for CLK (its max_transition), at tt and ss.
* The writes and the holds above pass in every one of a fixed-seed, fixed-count set of mismatch samples at tt and ss, before the vector goes to ``sizes.toml``.

The last two rules come from the second review of the plan (``doc/design_review.rst``). ``signoff/hatch.toml`` already holds the committed vectors to the same writes over 30 mismatch samples and to a 3 ns falling CLK.

The schematic study ``doc/study/dq_reach.rst`` found vectors of acff_1 at 1.35 and of acssff_1 at 1.44 times tgff_1's D-to-Q at tt, both writing at tt and ss, with the circuit unchanged. The loop's spaces must therefore reach what those vectors use: input buffers of two fingers with the PMOS up to about 1.2 um, ``wp_write`` up to 1.0 um, ``wn_transfer`` up to 0.7 um, a two-finger ``wn_out``, ``wn_slave`` down to 0.15 um, and ``l_ac`` and ``l_slave`` free from 0.13 to 0.39 um. Those vectors were not run through the falling-CLK hold or the mismatch samples, and their narrower keepers and AC elements make mismatch the first rule to watch. Their hold reaches 161 ps at ss, which the flops bench's reference (D settled 200 ps after the presetting edge) allows only up to 200 ps. The spaces of the three flops (``cells/<cell>/space.toml``, ``doc/flops.rst``) reach all of these, with every width of the AC flops from 0.30 um (``wn_slave`` from 0.15 um) to one full finger, or to 1.42 um in two fingers for the input buffer, the master inverters and the output, and ``l_ac`` and ``l_slave`` from 0.13, 0.18, 0.26 and 0.39 um; every vector of their lists is drawn clean by the plans.
