# model: neighbours at one phase against the victim

## 1. Failure

The model launched both neighbours' bits at the same instants as the victim's, so the victim met their crosstalk at one phase only. Swept over a UI on the committed tt inputs, with the supply term and ripple on, the victim's eyes moved as in the table below. The bench clock's own phase (0 ps) was close to the best for both eyes, and the sixteen-lane margin at 1e-12 (0.25 ps rms random jitter plus the ripple jitter, an estimate) fell from 0.793 to 0.646 UI once the lanes' neighbours were spread over the UI.

The table gives the victim's eyes on the lane bench's PRBS7 bits against the neighbours' delay.

| Neighbour delay (ps) | Output eye (mV) | Output width (UI) | Input eye (mV) |
|---|---|---|---|
| 0    | 235.2 | 0.944 | 207.6 |
| 12.5 | 227.8 | 0.944 | 190.8 |
| 25   | 210.3 | 0.941 | 159.3 |
| 37.5 | 226.9 | 0.927 | 187.9 |
| 50   | 235.4 | 0.839 | 207.9 |
| 62.5 | 237.1 | 0.807 | 212.8 |
| 75   | 236.9 | 0.796 | 212.4 |
| 87.5 | 236.5 | 0.901 | 211.4 |

## 2. Cause

The pulse responses of the two neighbours were taken from the same launch instant as the victim's, and nothing moved them. Real lanes carry their own skews, so every phase occurs.

## 3. Fix

A lane's conditions carry a neighbour delay in [0, 100) ps that launches both neighbours' bits later without changing them. lane_model sweeps the victim's neighbours over eight phases, picks the phase of least eye height and the phase of least eye width, and trains and reports the victim at the one of the two with less headroom against its limit (45 mVppd and 0.55 UI at the preamp output). At tt that is 75 ps, chosen for width (0.796 UI against 210.3 mV at 25 ps). The sixteen lanes take sixteen delays over the UI, at no extra cost. lane_sources delays the transistor lane's neighbours by the same figure (--neighbour-delay).

The worst height and the worst width lie 50 ps apart, about half a UI, so one phase can't stand for both.
