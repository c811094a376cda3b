# Inverter fanout of four with the pin of the XOR2 receiver left out
topology fanout
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to hub layer M2 length 8}
    {from hub to s1 layer M2 length 1}
    {from hub to s2 layer M2 length 1.5}
    {from hub to s3 layer M2 length 2}
    {from hub to s4 layer M2 length 3}
}
receivers {
    s1 {cell INVx1_ASAP7_75t_R pin A}
    s2 {cell NAND2x2_ASAP7_75t_L pin B}
    s3 {cell XOR2xp5_ASAP7_75t_R}
    s4 {cell AOI22x1_ASAP7_75t_SL pin A1}
}
