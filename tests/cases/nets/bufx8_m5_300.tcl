# BUFx8 into 300 um of M5 and one inverter
topology line
driver {cell BUFx8_ASAP7_75t_SL pin Y}
segments {
    {from driver to far layer M5 length 300}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
