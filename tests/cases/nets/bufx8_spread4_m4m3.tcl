# BUFx8 fanout of four spread along a trunk that drops from M4 to M3
topology fanout
driver {cell BUFx8_ASAP7_75t_SL pin Y}
segments {
    {from driver to p1 layer M4 length 40}
    {from p1 to p2 layer M4 length 60}
    {from p2 to p3 layer M3 length 30}
    {from p3 to p4 layer M3 length 50}
}
receivers {
    p1 {cell INVx1_ASAP7_75t_R pin A}
    p2 {cell XOR2xp5_ASAP7_75t_R pin B}
    p3 {cell NAND2x2_ASAP7_75t_L pin A}
    p4 {cell AOI22x1_ASAP7_75t_SL pin A1}
}
