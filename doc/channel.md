# Sensing channel budgets

The channel is not built yet. This note holds the budgets that its design must meet, so that the study benches
test them when the channel exists.

One channel is an OTA tile and a DEFF4_1 column. Bit 0 takes D from MUL+ bar and every bit is clocked by
MUL- bar, so each half period of the self-oscillation shifts the sign of vD into a four-bit history. The
budgets hold at tt and ss with extracted loads:

| budget | requirement |
|---|---|
| time difference | at 20 mV, the time between MUL+ bar and MUL- bar exceeds DEFF setup plus hold on both edges, plus the skew between the loads on the two nets |
| clock phases | the shortest high time and the shortest low time of MUL- bar, each taken at both input signs, exceed DEFF4_1's clock-to-Q plus setup by at least half again |

The second row is stated on the two phases of MUL- bar, not on the half period of the loop, for a reason that
the second review of the plan gave and that has not been simulated here yet. With vD held at
+20 mV and equal pull-up and pull-down, MUL- crosses the inverter threshold last while PD = 1, so MUL- bar rises
and PD falls one delay later (INV plus MCswap). MUL- has then moved only a little past the threshold and
crosses back after about one more delay. MUL- bar is then high for about two gate delays, however slow the loop
is, and at -20 mV the low phase is the short one. Slowing the loop with longer input devices or more C_MUL does
not lengthen this phase. A non-inverting delay between MCswap and the PD inputs of the input C-elements does.
The channel's study bench must measure both phases at both signs and show whether this holds.
