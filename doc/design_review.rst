Second design review
====================

Cases from a second review of the Amrift plan, made by reading the plan and the specification
(nothing was simulated in that review). Each case that held for the plan is restated here in this
project's words, with what the project does about it. The review table (doc/review.md) carries each
case's test and status.

Case 1: a line near 2 T read as locked
--------------------------------------

At the slow corner, with the drawn line about 25 % slower and a reference duty of 55 %, a cold
start at N = 8 that begins at the mid band code can place the line delay near 2 T. There the taps
2, 4 and 6 sample the reference as they would at 0.5 T (all high), so the lock detector says
"lower" and slows the line further; at about 2.1 T they read high, high, low, as at 0.9 T, and the
detector says "active". The loop can then rest near 2 T with vctrl near vmid, the band search can
store that code, and locked can rise on a harmonic. A model that decodes ideal regions instead of
sampled taps calls every delay above 1.33 T "upper" and does not show it.

Rule carried into the logic and the model (not built yet; listed in signoff/pending): the band
search starts each N from the fastest code and steps one code slower until vctrl crosses vmid, so
the line never nears 2 T; the model decodes the sampled taps, not ideal regions.

Case 2: a switch that settles outside the window
------------------------------------------------

With the window at vmid +- 198 mV (about +- 16 % of T at 4 ns/V), stored codes that sit at
different places in the window, and a die that warms while one factor runs, a later switch can
settle outside the window. Eight in-window ticks then never come, locked stays low, and since
window exits are masked until locked, no hop and no loss of lock follow: further drift goes
uncorrected.

Rule carried into the logic (not built yet; listed in signoff/pending): run the 32-tick time-out
after every switch, not only after a hop; if locked has not risen, hop that N's code toward the
centre; if that fails, raise lol and search again.

Case 3: blanking only fb leaves the pump driving up
---------------------------------------------------

With blank acting on the fb input alone, the order of the refd and fb edges at the PFD during a
switch is not set: if blank wins, refd sets up, fb is ignored, and up stays set until the t4
capture, near T/2, with no force and so no weak drive. That moves the delay by about 15 % of T on
top of a band hop.

Fix built: the pfd holds both of its flops cleared for as long as blank is high, and upper and
lower drive up and dn after the flops (cells/pfd.spice). Covered by the pfd block bench (no pulse
while blank is high and none when it falls) and by the loop bench's switch rows.
