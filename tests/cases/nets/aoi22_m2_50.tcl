# AOI22 into 50 um of M2 and an XOR2 B input
topology line
driver {cell AOI22x1_ASAP7_75t_SL pin Y}
segments {
    {from driver to far layer M2 length 50}
}
receivers {
    far {cell XOR2xp5_ASAP7_75t_R pin B}
}
