# Model bench: the 17% band step cannot occur at the fast corner

## Symptom

The model bench failed at `ff_1v89_m40C` with "no ramp made the step between bands 6 and 7"
(schematic fit, `signoff sim signoff/spikel.toml model --corner ff_1v89_m40C`, 2026-12-21). Every
ramp made the steps it was set up for (N = 20: band 3 to 4 from the upper edge, 6 to 5 from the
lower), with no slip and no lock drop.

## Cause

The check asked for the step between bands 6 and 7 at every corner. After the oscillator repair,
band 6 at the fast corner reaches 1000 MHz inside the drift window at 125 C, and band 7 is faster
than 1 GHz at every control voltage inside the window from -40 to 125 C, so no legal N ever locks
on band 7 there and no ramp can step into it. The 17% step is met in use at the slow and typical
corners, where the bandwidth is least.

## Fix

The bench now asks for the largest band step in use at the corner: the step into the fastest band
that locks inside the window at a legal N somewhere over the temperature range
(`spikel.scenarios.largest_step_in_use`, with tests). That is bands 6 and 7 at the slow and typical
corners, and the step it names is printed with the ramp plans.
