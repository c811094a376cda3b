# Line with a receiver at a point that no segment reaches
topology line
driver {cell XOR2xp5_ASAP7_75t_R pin Y}
segments {
    {from driver to far layer M2 length 10}
}
receivers {
    far {cell INVx1_ASAP7_75t_R pin A}
    beyond {cell NAND2x2_ASAP7_75t_L pin A}
}
