# AOI22 trunk on M2 with four short branches
topology trunk
driver {cell AOI22x1_ASAP7_75t_SL pin Y}
segments {
    {from driver to split layer M2 length 10}
    {from split to b1 layer M2 length 3}
    {from split to b2 layer M2 length 6}
    {from split to b3 layer M2 length 9.5}
    {from split to b4 layer M2 length 14}
}
receivers {
    b1 {cell INVx1_ASAP7_75t_R pin A}
    b2 {cell INVx1_ASAP7_75t_R pin A}
    b3 {cell XOR2xp5_ASAP7_75t_R pin A}
    b4 {cell NAND2x2_ASAP7_75t_L pin A}
}
