# BUFx8_ASAP7_75t_SL driving 150 um of M2 into one INVx1_ASAP7_75t_R input
topology line
driver {cell BUFx8_ASAP7_75t_SL pin Y}
segments {
    {from driver to far layer M2 length 150}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
