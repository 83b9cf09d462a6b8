* stuck.spice : rect_channel stand-in whose switch and ZC never move
* A test input, not a design. The switch is off, or on with high=1, whatever
* VP does, ZC is held at VSS, and the supply draws a fixed 500 nA.
.subckt rect_channel VP VRECT ZC ZCO VSS high=0
Bsw   VP    VRECT I = v(VP,VRECT) * (high / 1.2k + 1e-12)
Rzc   ZC    VSS   1k
Bsup  VRECT VSS   I = 500n
.ends rect_channel
