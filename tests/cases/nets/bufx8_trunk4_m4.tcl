# BUFx8 trunk on M4 with four M3 branches
topology trunk
driver {cell BUFx8_ASAP7_75t_SL pin Y}
segments {
    {from driver to split layer M4 length 100}
    {from split to b1 layer M3 length 15}
    {from split to b2 layer M3 length 40}
    {from split to b3 layer M3 length 70}
    {from split to b4 layer M3 length 120}
}
receivers {
    b1 {cell INVx1_ASAP7_75t_R pin A}
    b2 {cell NAND2x2_ASAP7_75t_L pin A}
    b3 {cell XOR2xp5_ASAP7_75t_R pin B}
    b4 {cell AOI22x1_ASAP7_75t_SL pin A2}
}
