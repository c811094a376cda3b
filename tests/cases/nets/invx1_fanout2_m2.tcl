# Inverter fanout of two from one point on M2
topology fanout
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to hub layer M2 length 20}
    {from hub to s1 layer M2 length 1}
    {from hub to s2 layer M2 length 3}
}
receivers {
    s1 {cell INVx1_ASAP7_75t_R pin A}
    s2 {cell NAND2x2_ASAP7_75t_L pin A}
}
