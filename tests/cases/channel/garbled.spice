* garbled.spice : rect_channel stand-in cut off in its switch line
.subckt rect_channel VP VRECT ZC ZCO VSS
Bsw   VP    VRECT I = v(VP,VRECT) * (1 / 1.2k +
Bsup  VRECT VSS   I =
