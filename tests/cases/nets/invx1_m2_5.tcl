# Short M2 line from an inverter to a NAND2
topology line
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to far layer M2 length 5}
}
receivers {
    far {cell NAND2x2_ASAP7_75t_L pin A}
}
