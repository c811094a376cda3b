# NAND2 into 45 um of M3 and one M2 stub
topology fanout
driver {cell NAND2x2_ASAP7_75t_L pin Y}
segments {
    {from driver to hub layer M3 length 45}
    {from hub to s1 layer M2 length 2}
}
receivers {
    s1 {cell XOR2xp5_ASAP7_75t_R pin A}
}
