# measure: sign of the supply current in the energy tool

## 1. Failure

The first energy tool took every current column as the current through a supply source and reported P = -mean(v i). The lane deck also reads its blocks through zero-volt meter sources (Vm_txd, Vm_rxd and the others), and each of those supplies read as a negative power. Summed into energy_pj, such a reading lowers the figure and could pass the 2.1 pJ/bit limit on a wrong total.

## 2. Cause

ngspice gives the current of a voltage source as flowing from its + node through the source to its - node. A supply source that delivers power therefore reads negative, while a meter with its + node on the supply side reads positive for the same block current.

## 3. Fix

The tool takes the two kinds of column separately. `--supply NAME:V:I` is a supply source and gives P = -mean(v i). `--meter NAME:V:I` is a meter with its + node on the supply side and gives P = +mean(v i). A negative reading on either is an error, and the tool then exits non-zero without printing energy_pj.
