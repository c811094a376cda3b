# XOR2 trunk on M3 that splits twice
topology trunk
driver {cell XOR2xp5_ASAP7_75t_R pin Y}
segments {
    {from driver to t1 layer M3 length 25}
    {from t1 to b1 layer M3 length 5}
    {from t1 to t2 layer M3 length 35}
    {from t2 to b2 layer M2 length 12}
    {from t2 to b3 layer M3 length 50}
}
receivers {
    b1 {cell NAND2x2_ASAP7_75t_L pin A}
    b2 {cell INVx1_ASAP7_75t_R pin A}
    b3 {cell AOI22x1_ASAP7_75t_SL pin A2}
}
