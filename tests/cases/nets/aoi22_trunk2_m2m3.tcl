# AOI22 trunk on M2 with an M3 branch and an M2 branch
topology trunk
driver {cell AOI22x1_ASAP7_75t_SL pin Y}
segments {
    {from driver to split layer M2 length 15}
    {from split to long layer M3 length 30}
    {from split to short layer M2 length 8}
}
receivers {
    long {cell INVx1_ASAP7_75t_R pin A}
    short {cell XOR2xp5_ASAP7_75t_R pin B}
}
