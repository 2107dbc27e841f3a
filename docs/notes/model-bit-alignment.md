# model: which bit a sampling instant decides

## 1. Failure

The statistical margin of the closed-form single-pole channel (unit test single_pole_spans) came out as a closed eye, with both edges at the trained instant, although the instant lay 12 ps inside a 97 ps eye.

## 2. Cause

The first version took the bit decided at an instant as the one whose main cursor, the peak of the victim's pulse, lay nearest. A single-pole channel peaks at the very end of its bit, 50 ps after the middle of the eye, so an instant early in the eye was paired with the bit before and every decision counted as wrong. A lossy channel with a slow tail can place its peak late in the same way.

## 3. Fix

The cursor now gives only a first guess. Before the spans are followed, the decisions at the trained instant are compared with the sent bits at shifts of up to two bits either way, and the shift with the fewest errors is used, as the eye measurement searches its bit offset. The unit test places the instant 40 ps after the bit's arrival, where the nearest-peak rule picks the wrong bit.
