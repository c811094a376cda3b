# NAND2 trunk on M3 with three branches
topology trunk
driver {cell NAND2x2_ASAP7_75t_L pin Y}
segments {
    {from driver to split layer M3 length 40}
    {from split to b1 layer M3 length 10}
    {from split to b2 layer M3 length 25}
    {from split to b3 layer M3 length 60}
}
receivers {
    b1 {cell INVx1_ASAP7_75t_R pin A}
    b2 {cell XOR2xp5_ASAP7_75t_R pin A}
    b3 {cell AOI22x1_ASAP7_75t_SL pin A1}
}
