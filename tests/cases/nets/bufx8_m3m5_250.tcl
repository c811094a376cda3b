# BUFx8 line on M5 with M3 at both ends
topology line
driver {cell BUFx8_ASAP7_75t_SL pin Y}
segments {
    {from driver to up layer M3 length 20}
    {from up to down layer M5 length 210}
    {from down to far layer M3 length 20}
}
receivers {
    far {cell XOR2xp5_ASAP7_75t_R pin A}
}
