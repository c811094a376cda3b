# XOR2 into 15 um of M3 and a NAND2 B input
topology line
driver {cell XOR2xp5_ASAP7_75t_R pin Y}
segments {
    {from driver to far layer M3 length 15}
}
receivers {
    far {cell NAND2x2_ASAP7_75t_L pin B}
}
