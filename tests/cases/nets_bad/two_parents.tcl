# Trunk whose far point is reached by two segments
topology trunk
driver {cell NAND2x2_ASAP7_75t_L pin Y}
segments {
    {from driver to split layer M3 length 20}
    {from split to far layer M3 length 10}
    {from driver to far layer M2 length 30}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
