# XOR2 fanout of three spread along an M2 trunk
topology fanout
driver {cell XOR2xp5_ASAP7_75t_R pin Y}
segments {
    {from driver to p1 layer M2 length 10}
    {from p1 to p2 layer M2 length 15}
    {from p2 to p3 layer M2 length 25}
}
receivers {
    p1 {cell INVx1_ASAP7_75t_R pin A}
    p2 {cell NAND2x2_ASAP7_75t_L pin A}
    p3 {cell AOI22x1_ASAP7_75t_SL pin A1}
}
