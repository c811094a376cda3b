# NAND2 fanout of two spread along an M5 trunk
topology fanout
driver {cell NAND2x2_ASAP7_75t_L pin Y}
segments {
    {from driver to p1 layer M5 length 70}
    {from p1 to p2 layer M5 length 110}
}
receivers {
    p1 {cell INVx1_ASAP7_75t_R pin A}
    p2 {cell INVx1_ASAP7_75t_R pin A}
}
