# INVx1_ASAP7_75t_R driving 200 um of M2 into one INVx1_ASAP7_75t_R input
topology line
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to far layer M2 length 200}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
