# NAND2 into 25 um of M3
topology line
driver {cell NAND2x2_ASAP7_75t_L pin Y}
segments {
    {from driver to far layer M3 length 25}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
}
