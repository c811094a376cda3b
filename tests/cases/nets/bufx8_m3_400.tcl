# BUFx8_ASAP7_75t_SL driving 400 um of M3 into one INVx1_ASAP7_75t_R input
topology line
driver {cell BUFx8_ASAP7_75t_SL pin Y}
segments {
    {from driver to far layer M3 length 400}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
