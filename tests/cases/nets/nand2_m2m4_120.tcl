# NAND2 line on M4 with M2 at both ends
topology line
driver {cell NAND2x2_ASAP7_75t_L pin Y}
segments {
    {from driver to up layer M2 length 8}
    {from up to down layer M4 length 104}
    {from down to far layer M2 length 8}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
