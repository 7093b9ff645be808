Sizing loop
===========

The sizing loop is not written yet. This page holds the rules that its evaluator must apply, so that they are in place before the code is.

A candidate is one size vector of one flop, built into its own layout, extracted by ``signoff extract`` and simulated at tt and ss. It is valid only when all of these hold:

* drc and lvs are clean.
* Q takes 1 and 0 after a single rising edge of CLK, with 20 ps D and CLK ramps and 5 fF on Q, at tt and ss.
* Q holds both values, with D opposite to Q, while CLK falls at the slowest slew that the Liberty characterises for CLK (its max_transition), at tt and ss.
* The writes and the holds above pass in every one of a fixed-seed, fixed-count set of mismatch samples at tt and ss, before the vector goes to ``sizes.toml``.

The last two rules come from the second review of the plan (``doc/design_review.rst``). ``signoff/hatch.toml`` already holds the committed vectors to the same writes over 30 mismatch samples and to a 3 ns falling CLK.
