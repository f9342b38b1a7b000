# Adder layout: diffusion too far from a tap

The first draw of `layout/adder.py` had one tap strip along the top of each device row. Magic's full rules flagged 226 places of p-diffusion more than 15 um from an n-tap (LU.3) and 64 places of n-diffusion more than 15 um from a p-tap (LU.2). The offenders were the lower ends of the tall fingers: the input pair's 25 um fingers and the output stage's 20 um fingers. KLayout's deck passed, because it has no latch-up rule. The run was `signoff run signoff/adder.toml --only drc,lvs,pex` on the working copy before the first layout commit.

Every row now has a second tap strip under its gate bars, tied to the same stub as the top strip. The S/D and gate stubs cross it in met1 over li1. No diffusion is then more than about 14 um from a tap, and both decks pass.
