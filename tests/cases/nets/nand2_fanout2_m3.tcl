# NAND2 fanout of two on M3 from a hub 30 um out, 25 um to an INVx1 and 40 um to a BUFx8
topology fanout
driver {cell NAND2x2_ASAP7_75t_L pin Y}
segments {
    {from driver to hub layer M3 length 30}
    {from hub to s1 layer M3 length 25}
    {from hub to s2 layer M3 length 40}
}
receivers {
    s1 {cell INVx1_ASAP7_75t_R pin A}
    s2 {cell BUFx8_ASAP7_75t_SL pin A}
}
