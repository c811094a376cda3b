# BUFx8 fanout of three from one point on M4
topology fanout
driver {cell BUFx8_ASAP7_75t_SL pin Y}
segments {
    {from driver to hub layer M4 length 80}
    {from hub to s1 layer M2 length 1.5}
    {from hub to s2 layer M2 length 2.5}
    {from hub to s3 layer M2 length 4}
}
receivers {
    s1 {cell INVx1_ASAP7_75t_R pin A}
    s2 {cell AOI22x1_ASAP7_75t_SL pin A1}
    s3 {cell XOR2xp5_ASAP7_75t_R pin A}
}
