# model: training speed of sixteen lanes

## 1. Failure

The first link model trained sixteen lanes at 0.65 million bits a second a core (make model-speed, synthetic inputs, 5 ps grid), short of the 1 million aimed at. The Verilated logic took under 1% of the time.

## 2. Cause

Each point of the 5 ps grid summed about 17 bits of each of the three pulses (46% of the time), called std::sin for the supply term (16%), and looked up the preamp's DC transfer (21%).

## 3. Fix

The link now adds a sent one's whole pulse ahead of time into a running sum, which costs nothing for a zero, and drops the pulse samples at either end below a millionth of the victim's peak. The supply term is advanced by rotation from point to point and taken again from std::sin every 1024 points. A unit test holds the link's preamp output to that of the point-by-point sum within 0.001 mV. The same run then measured 1.1 to 1.9 million bits a second a core, and the committed tt inputs, whose pulses are longer, 1.0 to 1.5 million, both on a machine shared with other runs.
