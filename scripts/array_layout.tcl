# ------------------------------------------------------------------------------
# array_layout.tcl   Layout of the cayef_array capacitor and switch core
# ------------------------------------------------------------------------------

# ==============================================================================
# Switches
# ==============================================================================

# instance, device, W, L and fingers as in spice/cayef_array.spice, then the
# drain, gate, source and body nets
set switches {
    MXIP1   nfet_01v8_lvt     16   0.5  4  bxp      p1       inp      vss
    MXIP2   pfet_01v8_lvt     16  0.35  4  bxp      p1_b     inp      vdd
    MXIN1   nfet_01v8_lvt     16   0.5  4  bxn      p1       inn      vss
    MXIN2   pfet_01v8_lvt     16  0.35  4  bxn      p1_b     inn      vdd
    MXS1    nfet_01v8_lvt      8   0.5  2  bxp      p2       bxn      vss
    MXS2    pfet_01v8_lvt      8  0.35  2  bxp      p2_b     bxn      vdd
    MR1P1   nfet_01v8_lvt     12   0.5  2  s1p      rst1     vop      vss
    MR1P2   pfet_01v8_lvt     12  0.35  2  s1p      rst1_b   vop      vdd
    MR1N1   nfet_01v8_lvt     12   0.5  2  s1n      rst1     von      vss
    MR1N2   pfet_01v8_lvt     12  0.35  2  s1n      rst1_b   von      vdd
    M2EP1   nfet_01v8_lvt     32   0.5  8  b2ep     p1       eon      vss
    M2EP2   pfet_01v8_lvt     32  0.35  8  b2ep     p1_b     eon      vdd
    M2EN1   nfet_01v8_lvt     32   0.5  8  b2en     p1       eop      vss
    M2EN2   pfet_01v8_lvt     32  0.35  8  b2en     p1_b     eop      vdd
    M2ES1   nfet_01v8_lvt     16   0.5  4  b2ep     p2       b2en     vss
    M2ES2   pfet_01v8_lvt     16  0.35  4  b2ep     p2_b     b2en     vdd
    MATP1   nfet_01v8_lvt     16   0.5  4  tap      sat      s1p      vss
    MATP2   pfet_01v8_lvt     16  0.35  4  tap      sat_b    s1p      vdd
    MATN1   nfet_01v8_lvt     16   0.5  4  tan      sat      s1n      vss
    MATN2   pfet_01v8_lvt     16  0.35  4  tan      sat_b    s1n      vdd
    MASP1   nfet_01v8_lvt     16   0.5  4  bap      sas      eop      vss
    MASP2   pfet_01v8_lvt     16  0.35  4  bap      sas_b    eop      vdd
    MASN1   nfet_01v8_lvt     16   0.5  4  ban      sas      eon      vss
    MASN2   pfet_01v8_lvt     16  0.35  4  ban      sas_b    eon      vdd
    MADS1   nfet_01v8_lvt      8   0.5  2  bap      sad      ban      vss
    MADS2   pfet_01v8_lvt      8  0.35  2  bap      sad_b    ban      vdd
    MBTP1   nfet_01v8_lvt     16   0.5  4  tbp      sbt      s1p      vss
    MBTP2   pfet_01v8_lvt     16  0.35  4  tbp      sbt_b    s1p      vdd
    MBTN1   nfet_01v8_lvt     16   0.5  4  tbn      sbt      s1n      vss
    MBTN2   pfet_01v8_lvt     16  0.35  4  tbn      sbt_b    s1n      vdd
    MBSP1   nfet_01v8_lvt     16   0.5  4  bbp      sbs      eop      vss
    MBSP2   pfet_01v8_lvt     16  0.35  4  bbp      sbs_b    eop      vdd
    MBSN1   nfet_01v8_lvt     16   0.5  4  bbn      sbs      eon      vss
    MBSN2   pfet_01v8_lvt     16  0.35  4  bbn      sbs_b    eon      vdd
    MBDS1   nfet_01v8_lvt      8   0.5  2  bbp      sbd      bbn      vss
    MBDS2   pfet_01v8_lvt      8  0.35  2  bbp      sbd_b    bbn      vdd
    MFRP1   nfet_01v8_lvt      1   0.5  1  ftp      rst1     s1p      vss
    MFRP2   pfet_01v8_lvt      1  0.35  1  ftp      rst1_b   s1p      vdd
    MFRN1   nfet_01v8_lvt      1   0.5  1  ftn      rst1     s1n      vss
    MFRN2   pfet_01v8_lvt      1  0.35  1  ftn      rst1_b   s1n      vdd
    MFXP1   nfet_01v8_lvt      1   0.5  1  bfp      p1       eon      vss
    MFXP2   pfet_01v8_lvt      1  0.35  1  bfp      p1_b     eon      vdd
    MFXN1   nfet_01v8_lvt      1   0.5  1  bfn      p1       eop      vss
    MFXN2   pfet_01v8_lvt      1  0.35  1  bfn      p1_b     eop      vdd
    MFXS1   nfet_01v8_lvt      1   0.5  1  bfp      p2       bfn      vss
    MFXS2   pfet_01v8_lvt      1  0.35  1  bfp      p2_b     bfn      vdd
    MI0N    nfet_01v8       0.42     1  1  trim0_b  trim0    vss      vss
    MI0P    pfet_01v8_hvt   0.42     1  1  trim0_b  trim0    vdd      vdd
    MI1N    nfet_01v8       0.42     1  1  trim1_b  trim1    vss      vss
    MI1P    pfet_01v8_hvt   0.42     1  1  trim1_b  trim1    vdd      vdd
    MI2N    nfet_01v8       0.42     1  1  trim2_b  trim2    vss      vss
    MI2P    pfet_01v8_hvt   0.42     1  1  trim2_b  trim2    vdd      vdd
    MI3N    nfet_01v8       0.42     1  1  trim3_b  trim3    vss      vss
    MI3P    pfet_01v8_hvt   0.42     1  1  trim3_b  trim3    vdd      vdd
    MT0P1   nfet_01v8_lvt      1   0.5  1  bt0p     p1       mt0p     vss
    MT0P2   pfet_01v8_lvt      1  0.35  1  bt0p     p1_b     mt0p     vdd
    MT0P3   nfet_01v8_lvt      1   0.5  1  mt0p     trim0    eon      vss
    MT0P4   pfet_01v8_lvt      1  0.35  1  mt0p     trim0_b  eon      vdd
    MT0P5   nfet_01v8_lvt      1   0.5  1  mt0p     trim0_b  eop      vss
    MT0P6   pfet_01v8_lvt      1  0.35  1  mt0p     trim0    eop      vdd
    MT0N1   nfet_01v8_lvt      1   0.5  1  bt0n     p1       mt0n     vss
    MT0N2   pfet_01v8_lvt      1  0.35  1  bt0n     p1_b     mt0n     vdd
    MT0N3   nfet_01v8_lvt      1   0.5  1  mt0n     trim0    eop      vss
    MT0N4   pfet_01v8_lvt      1  0.35  1  mt0n     trim0_b  eop      vdd
    MT0N5   nfet_01v8_lvt      1   0.5  1  mt0n     trim0_b  eon      vss
    MT0N6   pfet_01v8_lvt      1  0.35  1  mt0n     trim0    eon      vdd
    MT0S1   nfet_01v8_lvt      1   0.5  1  bt0p     p2       bt0n     vss
    MT0S2   pfet_01v8_lvt      1  0.35  1  bt0p     p2_b     bt0n     vdd
    MT1P1   nfet_01v8_lvt      2   0.5  2  bt1p     p1       mt1p     vss
    MT1P2   pfet_01v8_lvt      2  0.35  2  bt1p     p1_b     mt1p     vdd
    MT1P3   nfet_01v8_lvt      2   0.5  2  mt1p     trim1    eon      vss
    MT1P4   pfet_01v8_lvt      2  0.35  2  mt1p     trim1_b  eon      vdd
    MT1P5   nfet_01v8_lvt      2   0.5  2  mt1p     trim1_b  eop      vss
    MT1P6   pfet_01v8_lvt      2  0.35  2  mt1p     trim1    eop      vdd
    MT1N1   nfet_01v8_lvt      2   0.5  2  bt1n     p1       mt1n     vss
    MT1N2   pfet_01v8_lvt      2  0.35  2  bt1n     p1_b     mt1n     vdd
    MT1N3   nfet_01v8_lvt      2   0.5  2  mt1n     trim1    eop      vss
    MT1N4   pfet_01v8_lvt      2  0.35  2  mt1n     trim1_b  eop      vdd
    MT1N5   nfet_01v8_lvt      2   0.5  2  mt1n     trim1_b  eon      vss
    MT1N6   pfet_01v8_lvt      2  0.35  2  mt1n     trim1    eon      vdd
    MT1S1   nfet_01v8_lvt      2   0.5  2  bt1p     p2       bt1n     vss
    MT1S2   pfet_01v8_lvt      2  0.35  2  bt1p     p2_b     bt1n     vdd
    MT2P1   nfet_01v8_lvt      4   0.5  2  bt2p     p1       mt2p     vss
    MT2P2   pfet_01v8_lvt      4  0.35  2  bt2p     p1_b     mt2p     vdd
    MT2P3   nfet_01v8_lvt      4   0.5  2  mt2p     trim2    eon      vss
    MT2P4   pfet_01v8_lvt      4  0.35  2  mt2p     trim2_b  eon      vdd
    MT2P5   nfet_01v8_lvt      4   0.5  2  mt2p     trim2_b  eop      vss
    MT2P6   pfet_01v8_lvt      4  0.35  2  mt2p     trim2    eop      vdd
    MT2N1   nfet_01v8_lvt      4   0.5  2  bt2n     p1       mt2n     vss
    MT2N2   pfet_01v8_lvt      4  0.35  2  bt2n     p1_b     mt2n     vdd
    MT2N3   nfet_01v8_lvt      4   0.5  2  mt2n     trim2    eop      vss
    MT2N4   pfet_01v8_lvt      4  0.35  2  mt2n     trim2_b  eop      vdd
    MT2N5   nfet_01v8_lvt      4   0.5  2  mt2n     trim2_b  eon      vss
    MT2N6   pfet_01v8_lvt      4  0.35  2  mt2n     trim2    eon      vdd
    MT2S1   nfet_01v8_lvt      4   0.5  2  bt2p     p2       bt2n     vss
    MT2S2   pfet_01v8_lvt      4  0.35  2  bt2p     p2_b     bt2n     vdd
    MT3P1   nfet_01v8_lvt      8   0.5  2  bt3p     p1       mt3p     vss
    MT3P2   pfet_01v8_lvt      8  0.35  2  bt3p     p1_b     mt3p     vdd
    MT3P3   nfet_01v8_lvt      8   0.5  2  mt3p     trim3    eon      vss
    MT3P4   pfet_01v8_lvt      8  0.35  2  mt3p     trim3_b  eon      vdd
    MT3P5   nfet_01v8_lvt      8   0.5  2  mt3p     trim3_b  eop      vss
    MT3P6   pfet_01v8_lvt      8  0.35  2  mt3p     trim3    eop      vdd
    MT3N1   nfet_01v8_lvt      8   0.5  2  bt3n     p1       mt3n     vss
    MT3N2   pfet_01v8_lvt      8  0.35  2  bt3n     p1_b     mt3n     vdd
    MT3N3   nfet_01v8_lvt      8   0.5  2  mt3n     trim3    eop      vss
    MT3N4   pfet_01v8_lvt      8  0.35  2  mt3n     trim3_b  eop      vdd
    MT3N5   nfet_01v8_lvt      8   0.5  2  mt3n     trim3_b  eon      vss
    MT3N6   pfet_01v8_lvt      8  0.35  2  mt3n     trim3    eon      vdd
    MT3S1   nfet_01v8_lvt      8   0.5  2  bt3p     p2       bt3n     vss
    MT3S2   pfet_01v8_lvt      8  0.35  2  bt3p     p2_b     bt3n     vdd
    MVP1    nfet_01v8_lvt     16   0.5  4  bvp      p2       von      vss
    MVP2    pfet_01v8_lvt     16  0.35  4  bvp      p2_b     von      vdd
    MVN1    nfet_01v8_lvt     16   0.5  4  bvn      p2       vop      vss
    MVN2    pfet_01v8_lvt     16  0.35  4  bvn      p2_b     vop      vdd
    MVS1    nfet_01v8_lvt      8   0.5  2  bvp      p1       bvn      vss
    MVS2    pfet_01v8_lvt      8  0.35  2  bvp      p1_b     bvn      vdd
    MR2P1   nfet_01v8_lvt     12   0.5  2  s2p      rst2     eop      vss
    MR2P2   pfet_01v8_lvt     12  0.35  2  s2p      rst2_b   eop      vdd
    MR2N1   nfet_01v8_lvt     12   0.5  2  s2n      rst2     eon      vss
    MR2N2   pfet_01v8_lvt     12  0.35  2  s2n      rst2_b   eon      vdd
    MD0P1   pfet_01v8          3  0.15  1  d0p      dhp0     refp     vdd
    MD0P2   nfet_01v8          1  0.15  1  d0p      dlp0     refn     vss
    MD0N1   pfet_01v8          3  0.15  1  d0n      dhn0     refp     vdd
    MD0N2   nfet_01v8          1  0.15  1  d0n      dln0     refn     vss
    MD0S1   nfet_01v8_lvt      1   0.5  1  d0p      p2       d0n      vss
    MD0S2   pfet_01v8_lvt      1  0.35  1  d0p      p2_b     d0n      vdd
    MD1P1   pfet_01v8          3  0.15  1  d1p      dhp1     refp     vdd
    MD1P2   nfet_01v8          1  0.15  1  d1p      dlp1     refn     vss
    MD1N1   pfet_01v8          3  0.15  1  d1n      dhn1     refp     vdd
    MD1N2   nfet_01v8          1  0.15  1  d1n      dln1     refn     vss
    MD1S1   nfet_01v8_lvt      1   0.5  1  d1p      p2       d1n      vss
    MD1S2   pfet_01v8_lvt      1  0.35  1  d1p      p2_b     d1n      vdd
    MD2P1   pfet_01v8          3  0.15  1  d2p      dhp2     refp     vdd
    MD2P2   nfet_01v8          1  0.15  1  d2p      dlp2     refn     vss
    MD2N1   pfet_01v8          3  0.15  1  d2n      dhn2     refp     vdd
    MD2N2   nfet_01v8          1  0.15  1  d2n      dln2     refn     vss
    MD2S1   nfet_01v8_lvt      1   0.5  1  d2p      p2       d2n      vss
    MD2S2   pfet_01v8_lvt      1  0.35  1  d2p      p2_b     d2n      vdd
    MD3P1   pfet_01v8          3  0.15  1  d3p      dhp3     refp     vdd
    MD3P2   nfet_01v8          1  0.15  1  d3p      dlp3     refn     vss
    MD3N1   pfet_01v8          3  0.15  1  d3n      dhn3     refp     vdd
    MD3N2   nfet_01v8          1  0.15  1  d3n      dln3     refn     vss
    MD3S1   nfet_01v8_lvt      1   0.5  1  d3p      p2       d3n      vss
    MD3S2   pfet_01v8_lvt      1  0.35  1  d3p      p2_b     d3n      vdd
    MD4P1   pfet_01v8          3  0.15  1  d4p      dhp4     refp     vdd
    MD4P2   nfet_01v8          1  0.15  1  d4p      dlp4     refn     vss
    MD4N1   pfet_01v8          3  0.15  1  d4n      dhn4     refp     vdd
    MD4N2   nfet_01v8          1  0.15  1  d4n      dln4     refn     vss
    MD4S1   nfet_01v8_lvt      1   0.5  1  d4p      p2       d4n      vss
    MD4S2   pfet_01v8_lvt      1  0.35  1  d4p      p2_b     d4n      vdd
    MD5P1   pfet_01v8          3  0.15  1  d5p      dhp5     refp     vdd
    MD5P2   nfet_01v8          1  0.15  1  d5p      dlp5     refn     vss
    MD5N1   pfet_01v8          3  0.15  1  d5n      dhn5     refp     vdd
    MD5N2   nfet_01v8          1  0.15  1  d5n      dln5     refn     vss
    MD5S1   nfet_01v8_lvt      1   0.5  1  d5p      p2       d5n      vss
    MD5S2   pfet_01v8_lvt      1  0.35  1  d5p      p2_b     d5n      vdd
    MD6P1   pfet_01v8          3  0.15  1  d6p      dhp6     refp     vdd
    MD6P2   nfet_01v8          1  0.15  1  d6p      dlp6     refn     vss
    MD6N1   pfet_01v8          3  0.15  1  d6n      dhn6     refp     vdd
    MD6N2   nfet_01v8          1  0.15  1  d6n      dln6     refn     vss
    MD6S1   nfet_01v8_lvt      1   0.5  1  d6p      p2       d6n      vss
    MD6S2   pfet_01v8_lvt      1  0.35  1  d6p      p2_b     d6n      vdd
}

# The autozero switches lie across Cf1 and Cf2, and the CE bank switches touch
# a held charge, so these are drawn quiet: drain contacts at the far end of
# their strips and source contacts at the near end, fingers of at most 2 um and
# a grounded metal1 strip over the channels. Drain and source metal then never
# face each other. The other switches keep contacts along the whole strip.
# Fingers wider than their limit are split, so a device can have more drawn
# fingers than the table gives; the total width is the table's.
set quiet_switches {MR1* MR2* MAT* MBT* MAS* MBS*}
set finger_limit   {quiet 2.0 plain 4.0}
set quiet_cover    0.4

# ==============================================================================
# Unit grids
# ==============================================================================

# Each column holds one top-plate net, then the bottom-plate nets of its rows,
# lowest first ("-" is a spare unit shorted to vss). Every branch has its
# centroid at the centre of its grid on each side, because each unit at column
# c and row r has a unit of the same branch at the mirrored column and row.
# The seven DAC units of a side fill eight slots, and the spare sits where its
# top plate does not block the column's exit. A column on vss is a dummy.

# The CE block stands between two dummy columns, and its order is its own
# mirror image with p and n exchanged, so the p and n nets of each bank have
# mirrored neighbours. This leaves the centroids of tap and tbp half a pitch
# left of the centre and those of tan and tbn half a pitch right of it.
# Two more dummy columns part bank A from bank B. An idle bank's top plate
# floats for a whole cycle, and a p top facing an n top of the other bank
# would carry its charge into the next sample.

# V stage, tops leave downward and lanes upward
set v_columns {
    s1p {b2ep bxp  vop  b2ep}
    s1n {b2en von  bxn  b2en}
    s1p {b2ep vop  bxp  b2ep}
    s1n {b2en bxn  von  b2en}
    s1p {b2ep bxp  vop  b2ep}
    s1n {b2en von  bxn  b2en}
    s1p {b2ep vop  bxp  b2ep}
    s1n {b2en bxn  von  b2en}
    vss {-    -    -    -}
    tap {bap  bap  bap  bap}
    tan {ban  ban  ban  ban}
    vss {-    -    -    -}
    tbp {bbp  bbp  bbp  bbp}
    tbn {bbn  bbn  bbn  bbn}
    tbp {bbp  bbp  bbp  bbp}
    tbn {bbn  bbn  bbn  bbn}
    vss {-    -    -    -}
    tap {bap  bap  bap  bap}
    tan {ban  ban  ban  ban}
    vss {-    -    -    -}
    s1n {b2en von  bxn  b2en}
    s1p {b2ep bxp  vop  b2ep}
    s1n {b2en bxn  von  b2en}
    s1p {b2ep vop  bxp  b2ep}
    s1n {b2en von  bxn  b2en}
    s1p {b2ep bxp  vop  b2ep}
    s1n {b2en bxn  von  b2en}
    s1p {b2ep vop  bxp  b2ep}
}

# E stage, tops leave upward and lanes downward
set e_columns {
    s2p {bvp  eop}
    s2n {bvn  eon}
    s2p {eop  d0n}
    s2n {eon  d0p}
    s2p {d1n  bvp}
    s2n {d1p  bvn}
    s2p {bvp  eop}
    s2n {bvn  eon}
    s2p {eop  d2n}
    s2n {eon  d2p}
    s2p {-    bvp}
    s2n {-    bvn}
    s2n {bvn  d6p}
    s2p {bvp  d6n}
    s2n {d5p  eon}
    s2p {d5n  eop}
    s2n {eon  bvn}
    s2p {eop  bvp}
    s2n {bvn  d4p}
    s2p {bvp  d4n}
    s2n {d3p  eon}
    s2p {d3n  eop}
    s2n {eon  bvn}
    s2p {eop  bvp}
}

# Trim grid of 2 um units, tops leave downward. The p side fills the left half
# and the n side, mirrored, the right. The bridge unit ("bridge") has the
# summing node on its top plate and the floating node on its bottom plate; it
# sits next to the exit, and its bottom plate joins the strap above it.
set trim_columns {
    ftp {vss  vss  vss  vss  vss  vss  vss  vss  vss  vss}
    ftp {vss  vss  vss  vss  vss  bt0p vss  vss  vss  -}
    ftp {bt3p bt3p bt3p bt3p bt2p bt2p bt3p bt3p bt3p bt3p}
    ftp {bridge bfp bt1p bt2p vss vss bt2p bt1p vss -}
    ftn {bridge bfn bt1n bt2n vss vss bt2n bt1n vss -}
    ftn {bt3n bt3n bt3n bt3n bt2n bt2n bt3n bt3n bt3n bt3n}
    ftn {vss  vss  vss  vss  vss  bt0n vss  vss  vss  -}
    ftn {vss  vss  vss  vss  vss  vss  vss  vss  vss  vss}
}
set bridge_top {ftp s1p ftn s1n}

# ==============================================================================
# Geometry
# ==============================================================================

# Pitches keep neighbouring MIM bottom plates 1.2 um apart and unrelated metal3
# 1.34 um from every capm. Lanes are the metal2 bottom-plate wires under a
# column, 0.66 um apart so that they can continue side by side on metal4,
# strap is the metal4 top-plate wire, short the via3 of a dummy and tab the
# left end of the plate's tab, all as offsets from the unit centre.
set v_grid {
    size 3.72  pitch_x 5.32  pitch_y 5.92  x0 0.0     y0 0.0
    lanes {-0.35 0.31 0.97 1.63}  strap -1.3   strap_width 0.8  short 1.3  tab -0.6
    exit down
}
set e_grid {
    size 3.72  pitch_x 5.32  pitch_y 5.92  x0 0.0     y0 0.0
    lanes {-0.35 0.31 0.97 1.63}  strap -1.3   strap_width 0.8  short 1.3  tab -0.6
    exit up
}
set trim_grid {
    size 2.0   pitch_x 3.6   pitch_y 4.2   x0 -43.0   y0 -0.86
    lanes {-0.99 -0.33 0.33 0.99}  strap -0.45  strap_width 0.6  short 0.7  tab -1.2
    exit down
}

# track regions: metal3 width and pitch
set track_width  0.34
set track_pitch  0.65
set bus_width    0.4
set bus_pitch    1.5

# tracks whose reaches all cross the whole group, by region
set matched_tracks {
    row1   {tap tan tbp tbn}
    vland  {bap ban bbp bbn}
}

# spines: vertical metal4 that tie every vss and vdd track of a side
set spine_left   {vss -46.2 vdd -45.4}
set spine_right  {vss 161.64 vdd 162.44}

# risers between the trunk and the outer switch rows: V lines on the right of
# the V grid, E lines on the right of the E grid, and the E lines and phases
# of the trim switches between the trim and V columns
set riser_x {
    vop 157.84 von 158.64 eop 138.2 eon 139.0
    eop_trim -8.7 eon_trim -7.7 p1 -6.7 p1_b -5.7 p2 -4.7 p2_b -3.7
}

# ==============================================================================
# Drawing helpers
# ==============================================================================

proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1 {x y} {
    centred m1 $x $y 0.26 0.32
    centred m2 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2 $x $y 0.28 0.37
    centred m3 $x $y 0.33 0.33
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred m3 $x $y 0.38 0.32
    centred m4 $x $y 0.33 0.33
    centred via3 $x $y 0.32 0.32
}

proc via4 {x y} {
    centred m4 $x $y 1.18 1.18
    centred m5 $x $y 1.6 1.6
    centred via4 $x $y 1.18 1.18
}

proc vertical {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc horizontal {layer y x0 x1 width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

# ==============================================================================
# Track regions
# ==============================================================================

# A region is a stack of metal3 tracks laid from y in direction dir. Each row
# holds one net, or several nets on disjoint spans ("ftp vop"). Side names the
# spines that its vss and vdd tracks run to (left, right or both). Returns the
# height just past the last row.
proc region {name y dir side rows {pitch ""} {width ""}} {
    global regions track_pitch track_width
    if {$pitch eq ""} { set pitch $track_pitch }
    if {$width eq ""} { set width $track_width }
    set list {}
    foreach row $rows {
        lappend list [list $row $y]
        set y [expr {$y + $dir * $pitch}]
    }
    dict set regions $name [dict create rows $list width $width dir $dir side $side]
    return [expr {$y - $dir * ($pitch - $width / 2.0)}]
}

# height of net's track in region; vss and vdd take the row nearest to y
proc track_y {region net {y ""}} {
    global regions
    set best ""
    foreach item [dict get $regions $region rows] {
        lassign $item row ytrack
        if {$net ni $row} continue
        if {$y eq ""} { return $ytrack }
        if {$best eq "" || abs($ytrack - $y) < abs($best - $y)} { set best $ytrack }
    }
    if {$best eq ""} { error "region $region has no track for $net" }
    return $best
}

# a wire end that must reach its net's track: metal2 from below, or metal4
proc reach {net region x y {layer m2}} {
    global reaches stub_nets stubs row_side
    if {[info exists stub_nets] && $net in $stub_nets} {
        lappend stubs [list $net $x $y [expr {-$row_side}]]
        return
    }
    set ytrack [track_y $region $net $y]
    dict lappend reaches $region [list $net $x $y $ytrack $layer]
}

# a vertical metal4 riser of net at x through every listed region
proc riser {net x regions} {
    global risers
    lappend risers [list $net $x $regions]
}

# Draws every track. A track spans its reaches and risers; a vss row spans its
# neighbours, and vss and vdd tracks run on to their side's spine.
proc draw_tracks {} {
    global regions reaches risers spine_left spine_right track_labels spine_points matched_tracks
    set spans [dict create]
    dict for {region data} $regions {
        foreach item [expr {[dict exists $reaches $region] ? [dict get $reaches $region] : {}}] {
            lassign $item net x y ytrack layer
            dict lappend spans "$region $net $ytrack" $x
        }
    }
    foreach item $risers {
        lassign $item net x list
        foreach region $list {
            foreach row [dict get $regions $region rows] {
                lassign $row nets ytrack
                if {$net in $nets} { dict lappend spans "$region $net $ytrack" $x }
            }
        }
    }

    dict for {region data} $regions {
        set rows [dict get $data rows]
        set width [dict get $data width]
        set extent {}
        foreach row $rows {
            lassign $row nets ytrack
            set lo ""
            set hi ""
            set taken {}
            foreach net $nets {
                if {$net eq "" || ![dict exists $spans "$region $net $ytrack"]} continue
                set xs [dict get $spans "$region $net $ytrack"]
                set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
                set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
                foreach span $taken {
                    if {$x0 < [lindex $span 1] + 1.0 && $x1 > [lindex $span 0] - 1.0} {
                        error "tracks of $nets overlap in $region"
                    }
                }
                lappend taken [list $x0 $x1]
                if {$lo eq "" || $x0 < $lo} { set lo $x0 }
                if {$hi eq "" || $x1 > $hi} { set hi $x1 }
                if {$net ni {vss vdd}} {
                    horizontal m3 $ytrack $x0 $x1 $width
                    dict set track_labels $net [list $ytrack $x0]
                }
            }
            lappend extent [list $nets $ytrack $lo $hi]
        }

        # vss and vdd rows span their neighbours and run to the spine
        set count [llength $extent]
        set side [dict get $data side]
        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $extent $index] nets ytrack lo hi
            if {[lindex $nets 0] ni {vss vdd}} continue
            set net [lindex $nets 0]
            foreach other [list [expr {$index - 1}] [expr {$index + 1}]] {
                if {$other < 0 || $other >= $count} continue
                lassign [lindex $extent $other] - - olo ohi
                if {$olo eq ""} continue
                if {$lo eq "" || $olo < $lo} { set lo $olo }
                if {$hi eq "" || $ohi > $hi} { set hi $ohi }
            }
            if {$lo eq ""} continue
            foreach end {left right} {
                if {$side ne $end && $side ne "both"} continue
                set spine [dict get [expr {$end eq "left" ? $spine_left : $spine_right}] $net]
                set lo [expr {min($lo, $spine - 0.3)}]
                set hi [expr {max($hi, $spine + 0.3)}]
                via3 $spine $ytrack
                dict lappend spine_points "$end $net" $ytrack
            }
            horizontal m3 $ytrack $lo $hi $width
        }
    }

    # Reaches. Those of a matched group run on across every track of the
    # group, so each crosses the same tracks whatever the depth of its own.
    dict for {region list} $reaches {
        foreach item $list {
            lassign $item net x y ytrack layer
            set yend $ytrack
            if {[dict exists $matched_tracks $region] && $net in [dict get $matched_tracks $region]} {
                set ys {}
                foreach other [dict get $matched_tracks $region] { lappend ys [track_y $region $other] }
                set yend [expr {$y < $ytrack ? max($ytrack, [tcl::mathfunc::max {*}$ys]) \
                                              : min($ytrack, [tcl::mathfunc::min {*}$ys])}]
            }
            if {$layer eq "m4"} {
                vertical m4 $x $y $yend 0.3
                via3 $x $ytrack
            } else {
                vertical m2 $x $y $yend 0.26
                via2 $x $ytrack
            }
        }
    }

    # risers
    foreach item $risers {
        lassign $item net x list
        set ys {}
        foreach region $list {
            foreach row [dict get $regions $region rows] {
                lassign $row nets ytrack
                if {$net in $nets} {
                    via3 $x $ytrack
                    lappend ys $ytrack
                }
            }
        }
        vertical m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    }

    # spines
    dict for {key ys} $spine_points {
        lassign $key side net
        set x [dict get [expr {$side eq "left" ? $spine_left : $spine_right}] $net]
        vertical m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
    }
}

# ==============================================================================
# Capacitor grids
# ==============================================================================

# One unit. The plate's tab below the capm carries the lane via2 or the via3
# of a dummy's short, and starts right of the strap so that the strap crosses
# no bottom plate on its way past. A bridge unit gets its tab above the capm.
proc unit {grid x y {above 0}} {
    set half [expr {[dict get $grid size] / 2.0}]
    rect m3 [expr {$x - $half - 0.2}] [expr {$y - $half - 0.2}] \
        [expr {$x + $half + 0.2}] [expr {$y + $half + 0.2}]
    if {$above} {
        rect m3 [expr {$x + [dict get $grid tab]}] [expr {$y + $half}] \
            [expr {$x + $half + 0.2}] [expr {$y + $half + 0.8}]
    } else {
        rect m3 [expr {$x + [dict get $grid tab]}] [expr {$y - $half - 0.8}] \
            [expr {$x + $half + 0.2}] [expr {$y - $half}]
    }
    centred mimcap $x $y [expr {2 * $half}] [expr {2 * $half}]
    centred m4 $x $y [expr {2 * $half - 0.3}] [expr {2 * $half - 0.3}]
    centred mimcc $x $y [expr {2 * $half - 0.4}] [expr {2 * $half - 0.4}]
}

proc tab_y {grid y} {
    return [expr {$y - [dict get $grid size] / 2.0 - 0.4}]
}

proc short_unit {grid x y} {
    set half [expr {[dict get $grid size] / 2.0}]
    set shortx [expr {$x + [dict get $grid short]}]
    set taby [tab_y $grid $y]
    vertical m4 $shortx [expr {$taby - 0.2}] [expr {$y - $half + 0.2}] 0.4
    via3 $shortx $taby
}

# Draws a grid with its dummy ring. The top plates of each column leave toward
# the grid's exit side: the strap hops the ring on metal5 and its far end is
# returned as {net x y}. Lanes leave the other way, change to metal4 past the
# ring, clear of every capm, and reach landing_region, or the region that
# lane_regions names for their net.
proc draw_grid {grid columns landing_region {lane_regions {}}} {
    set pitchx [dict get $grid pitch_x]
    set pitchy [dict get $grid pitch_y]
    set x0 [dict get $grid x0]
    set y0 [dict get $grid y0]
    set lanes [dict get $grid lanes]
    set strapw [dict get $grid strap_width]
    set half [expr {[dict get $grid size] / 2.0}]
    set plate [expr {$half - 0.15}]
    set down [expr {[dict get $grid exit] eq "down"}]
    set count [expr {[llength $columns] / 2}]
    set rows [llength [lindex $columns 1]]
    set ytop [expr {$y0 + ($rows + 1) * $pitchy}]
    set lane_end [expr {$down ? $ytop : $y0}]
    set lane_turn [expr {$lane_end + ($down ? 1 : -1) * ($half + 1.75)}]
    set exits {}

    # dummy ring, its plates linked on metal4
    for {set column 0} {$column <= $count + 1} {incr column} {
        foreach row [list 0 [expr {$rows + 1}]] {
            set x [expr {$x0 + $column * $pitchx}]
            set y [expr {$y0 + $row * $pitchy}]
            unit $grid $x $y
            short_unit $grid $x $y
            if {$column <= $count} {
                horizontal m4 $y [expr {$x + $plate - 0.1}] [expr {$x + $pitchx - $plate + 0.1}] 0.8
            }
        }
    }
    # ring sides and dummy columns, each on one vss lane
    set sides [list 0 [expr {$count + 1}]]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $columns [expr {2 * $index}]] eq "vss"} { lappend sides [expr {$index + 1}] }
    }
    foreach column $sides {
        set x [expr {$x0 + $column * $pitchx}]
        set lanex [expr {$x + [lindex $lanes 0]}]
        for {set row 0} {$row <= $rows + 1} {incr row} {
            set y [expr {$y0 + $row * $pitchy}]
            if {$row > 0 && $row <= $rows} {
                unit $grid $x $y
                short_unit $grid $x $y
            }
            via2 $lanex [tab_y $grid $y]
        }
        vertical m2 $lanex [expr {min([tab_y $grid $y0], $lane_turn)}] [expr {max([tab_y $grid $ytop], $lane_turn)}] 0.3
        lane_turn $lanex $lane_turn vss $landing_region $lane_regions
    }

    # active columns
    for {set index 0} {$index < $count} {incr index} {
        set top [lindex $columns [expr {2 * $index}]]
        set bottoms [lindex $columns [expr {2 * $index + 1}]]
        if {$top eq "vss"} continue
        set x [expr {$x0 + ($index + 1) * $pitchx}]
        set strapx [expr {$x + [dict get $grid strap]}]

        # Lanes, vss first so that it keeps clear of the short via3. The V and
        # E lines take the last lane, away from the other bottom plates.
        set nets {}
        foreach net $bottoms {
            if {$net eq "-"} { set net vss }
            if {$net ne "bridge" && [lsearch $nets $net] < 0} { lappend nets $net }
        }
        if {[lsearch $nets vss] > 0} {
            set nets [linsert [lsearch -all -inline -not $nets vss] 0 vss]
        }
        if {[llength $nets] > [llength $lanes]} {
            error "column $index of the grid needs [llength $nets] lanes"
        }
        foreach net $nets {
            if {$net in {vop von eop eon}} {
                set nets [lsearch -all -inline -not $nets $net]
                while {[llength $nets] < [llength $lanes] - 1} { lappend nets "" }
                lappend nets $net
            }
        }
        set lanestart [dict create]

        set active {}
        set bridge_row ""
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$y0 + ($row + 1) * $pitchy}]
            set net [lindex $bottoms $row]
            if {$net eq "bridge"} {
                unit $grid $x $y 1
                set bridge_row $row
                continue
            }
            unit $grid $x $y
            if {$net eq "-"} {
                short_unit $grid $x $y
                set net vss
            } else {
                lappend active $row
            }
            set lanex [expr {$x + [lindex $lanes [lsearch $nets $net]]}]
            via2 $lanex [tab_y $grid $y]
            set ytab [tab_y $grid $y]
            if {![dict exists $lanestart $net] || \
                    ($down ? $ytab < [dict get $lanestart $net] : $ytab > [dict get $lanestart $net])} {
                dict set lanestart $net $ytab
            }
        }
        dict for {net ystart} $lanestart {
            set lane [lsearch $nets $net]
            set lanex [expr {$x + [lindex $lanes $lane]}]
            set turn [expr {$lane_turn + ($down ? 1 : -1) * ($lane % 2) * 0.9}]
            vertical m2 $lanex [expr {min($ystart, $turn) - 0.2}] [expr {max($ystart, $turn) + 0.2}] 0.3
            lane_turn $lanex $turn $net $landing_region $lane_regions
        }

        # top-plate strap over the active units
        set first [lindex $active 0]
        set last [lindex $active end]
        set yfirst [expr {$y0 + ($first + 1) * $pitchy}]
        set ylast [expr {$y0 + ($last + 1) * $pitchy}]
        vertical m4 $strapx $yfirst $ylast $strapw

        if {$bridge_row ne ""} {
            # The bridge sits at the exit end of its column. Its bottom plate
            # joins the strap above through a via3 on its upper tab, and the
            # strap links to the next column in the gap above the first
            # active unit, clear of the bridge's top plate.
            set ybridge [expr {$y0 + ($bridge_row + 1) * $pitchy}]
            set taby [expr {$ybridge + $half + 0.4}]
            via3 $strapx $taby
            vertical m4 $strapx $taby $yfirst $strapw
            set neighbour [expr {$top eq "ftp" ? -$pitchx : $pitchx}]
            set linky [expr {$yfirst + $plate + 0.55}]
            horizontal m4 $linky $strapx [expr {$strapx + $neighbour}] 0.4
            vertical m4 [expr {$strapx + $neighbour}] $yfirst $linky $strapw
            set top [dict get $::bridge_top $top]
            set yfirst $ybridge
            set ylast $ybridge
        }

        # Hop the ring on metal5. The strap widens to the via4 pad so that it
        # leaves no notch against the unit plate, and the far pad keeps the
        # 0.4 um that wide metal4 needs from the dummy plates.
        if {$down} {
            set ya [expr {$yfirst - $plate - 0.8}]
            set yb [expr {$y0 - $plate - 1.09}]
            vertical m4 $strapx $ya $yfirst 1.18
        } else {
            set ya [expr {$ylast + $plate + 0.8}]
            set yb [expr {$ytop + $plate + 1.09}]
            vertical m4 $strapx $ylast $ya 1.18
        }
        lappend exits [list $top $strapx $yb]
        via4 $strapx $ya
        vertical m5 $strapx [expr {min($ya, $yb) - 0.8}] [expr {max($ya, $yb) + 0.8}] 1.6
        via4 $strapx $yb
    }
    return $exits
}

# A lane's change to metal4 and its reach. Neighbouring lanes turn at
# heights 0.9 um apart, because the metal3 between the two vias needs more
# area than their pitch leaves beside each other.
proc lane_turn {x y net region overrides} {
    via2 $x $y
    via3 $x $y
    centred m3 $x $y 0.34 0.72
    if {[dict exists $overrides $net]} { set region [dict get $overrides $net] }
    reach $net $region $x $y m4
}

# ==============================================================================
# Switch devices
# ==============================================================================

# Devices are drawn here rather than by the kit's generator, so that drain and
# source can be contacted at opposite ends of their strips. In a row, u runs
# from the diffusion edge on the row's down side toward its up side, so a row
# with side -1 is the mirror image of one with side 1.
set device_types {
    nfet_01v8_lvt {nfetlvt ndiff ndc}
    pfet_01v8_lvt {pfetlvt pdiff pdc}
    nfet_01v8     {nfet    ndiff ndc}
    pfet_01v8     {pfet    pdiff pdc}
    pfet_01v8_hvt {pfethvt pdiff pdc}
}

proc urect {layer x0 u0 x1 u1} {
    global row_y row_side
    rect $layer [fx $x0] [expr {$row_y + $row_side * $u0}] [fx $x1] [expr {$row_y + $row_side * $u1}]
}

proc uy {u} {
    global row_y row_side
    return [expr {$row_y + $row_side * $u}]
}

# One device with strip 0 on x and its fingers up to height. Odd strips carry
# the up net and even strips the down net; cover is the contacted part of a
# strip. Returns the strip positions.
proc draw_device {model nf wf l x height cover} {
    global device_types
    lassign [dict get $device_types $model] gate diff contact
    set pitch [expr {$l + 0.29}]
    urect $diff [expr {$x - 0.145}] 0 [expr {$x + $nf * $pitch + 0.145}] $wf
    set hc [expr {max(0.17, $cover * ($wf - 0.12))}]
    set top [expr {$height + 0.36}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + ($k + 0.5) * $pitch}]
        urect poly [expr {$gx - $l / 2.0}] -0.65 [expr {$gx + $l / 2.0}] [expr {$wf + 0.13}]
        urect $gate [expr {$gx - $l / 2.0}] 0 [expr {$gx + $l / 2.0}] $wf
        urect pc [expr {$gx - 0.085}] -0.91 [expr {$gx + 0.085}] -0.74
    }
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x + $j * $pitch}]
        lappend strips $sx
        if {$j % 2} {
            urect $contact [expr {$sx - 0.085}] [expr {$wf - 0.06 - $hc}] [expr {$sx + 0.085}] [expr {$wf - 0.06}]
            urect li [expr {$sx - 0.085}] [expr {$wf - 0.14 - $hc}] [expr {$sx + 0.085}] [expr {$top + 0.085}]
            urect mcon [expr {$sx - 0.085}] [expr {$top - 0.085}] [expr {$sx + 0.085}] [expr {$top + 0.085}]
        } else {
            urect $contact [expr {$sx - 0.085}] 0.06 [expr {$sx + 0.085}] [expr {0.06 + $hc}]
            urect li [expr {$sx - 0.085}] -0.445 [expr {$sx + 0.085}] [expr {0.14 + $hc}]
            urect mcon [expr {$sx - 0.085}] -0.445 [expr {$sx + 0.085}] -0.275
        }
    }
    return $strips
}

# gate bar under the fingers, its li, and the via1 pad at gx
proc draw_gate_bar {strips l gx} {
    set pitch [expr {$l + 0.29}]
    set first [expr {[lindex $strips 0] + 0.5 * $pitch}]
    set last [expr {[lindex $strips end] - 0.5 * $pitch}]
    set half [expr {max($l / 2.0, 0.165)}]
    urect poly [expr {$first - $half}] -1.0 [expr {$last + $half}] -0.65
    urect li [expr {min($first - 0.165, $gx - 0.145)}] -0.91 [expr {max($last + 0.165, $gx + 0.145)}] -0.74
    urect mcon [expr {$gx - 0.085}] -0.91 [expr {$gx + 0.085}] -0.74
    urect m1 [expr {$gx - 0.16}] -0.985 [expr {$gx + 0.16}] -0.665
    via1 [fx $gx] [uy -0.825]
    return -0.825
}

proc tap {type contact x height} {
    urect $type [expr {$x - 0.145}] 0 [expr {$x + 0.145}] $height
    urect $contact [expr {$x - 0.085}] 0.12 [expr {$x + 0.085}] [expr {$height - 0.12}]
    urect li [expr {$x - 0.085}] 0.04 [expr {$x + 0.085}] [expr {$height - 0.04}]
    urect mcon [expr {$x - 0.085}] 0.125 [expr {$x + 0.085}] 0.295
    urect m1 [expr {$x - 0.145}] 0.065 [expr {$x + 0.145}] 0.355
    via1 [fx $x] [uy 0.21]
}

# Draws an nfet and a pfet side by side from the p tap at x: nfet gate pad,
# nfet, pfet, pfet gate pad and the n tap in the pfet's nwell, mirrored about
# x + width when flip is set so that neighbours share their taps. Each device
# is {model fingers width length up down gate}. The up net reaches up_region
# from an odd strip, or with route "down" it drops through the pair to
# down_region; route "up" takes the down net up through the pair instead.
# Returns the distance from tap to tap.
proc draw_pair {x devn devp quiet route flip up_region down_region} {
    global pair_x0 pair_flip
    lassign $devn modeln nfn wfn ln upn downn gaten
    lassign $devp modelp nfp wfp lp upp downp gatep
    if {$upn ne $upp} { error "pair with two up nets $upn $upp" }
    set pitchn [expr {$ln + 0.29}]
    set pitchp [expr {$lp + 0.29}]
    set split [expr {$downn ne $downp}]
    set gap [expr {$split && $nfn == 1 ? 0.84 : 0.81}]
    set width [expr {1.2 + $gap + $nfn * $pitchn + $nfp * $pitchp}]
    set pair_x0 $x
    set pair_flip [expr {$flip ? $x + $width : ""}]
    set height [expr {max($wfn, $wfp)}]
    set cover [expr {$quiet ? $::quiet_cover : 1.0}]
    set top [expr {$height + 0.36}]

    tap psd psc $x $height
    preach vss $down_region $x 0.21

    set xn [expr {$x + 0.6}]
    set stripsn [draw_device $modeln $nfn $wfn $ln $xn $height $cover]
    set lastn [lindex $stripsn end]
    set xp [expr {$lastn + $gap}]
    set gn [expr {$split && $nfn == 1 ? $lastn + $gap / 2.0 : $xn - 0.15}]
    preach $gaten $down_region $gn [draw_gate_bar $stripsn $ln $gn]

    set stripsp [draw_device $modelp $nfp $wfp $lp $xp $height $cover]
    set gp [expr {[lindex $stripsp end] + 0.15}]
    preach $gatep $down_region $gp [draw_gate_bar $stripsp $lp $gp]
    set xt [expr {[lindex $stripsp end] + 0.6}]
    tap nsd nsc $xt $height
    preach vdd $down_region $xt 0.21
    urect nwell [expr {$xp - 0.325}] -0.18 [expr {$xt + 0.325}] [expr {max($height + 0.18, 0.66)}]

    # up bus over the odd strips of both devices
    set odd {}
    foreach strips [list $stripsn $stripsp] {
        for {set j 1} {$j < [llength $strips]} {incr j 2} { lappend odd [lindex $strips $j] }
    }
    urect m1 [expr {[lindex $odd 0] - 0.13}] [expr {$top - 0.145}] [expr {[lindex $odd end] + 0.13}] [expr {$top + 0.145}]
    set ux [lindex $odd [expr {([llength $stripsn] / 2 - 1) / 2}]]
    via1 [fx $ux] [uy $top]
    preach $upn [expr {$route eq "down" ? $down_region : $up_region}] $ux $top

    # down buses over the even strips, shared when both devices agree
    set evenn {}
    for {set j 0} {$j < [llength $stripsn]} {incr j 2} { lappend evenn [lindex $stripsn $j] }
    set evenp {}
    for {set j 0} {$j < [llength $stripsp]} {incr j 2} { lappend evenp [lindex $stripsp $j] }
    if {$split} {
        urect m1 [expr {[lindex $evenn 0] - 0.13}] -0.505 [expr {[lindex $evenn end] + 0.13}] -0.215
        urect m1 [expr {[lindex $evenp 0] - 0.13}] -0.505 [expr {[lindex $evenp end] + 0.13}] -0.215
        via1 [fx [lindex $evenn 0]] [uy -0.36]
        preach $downn $down_region [lindex $evenn 0] -0.36
    } else {
        urect m1 [expr {[lindex $evenn 0] - 0.13}] -0.505 [expr {[lindex $evenp end] + 0.13}] -0.215
    }
    via1 [fx $xp] [uy -0.36]
    preach $downp [expr {$route eq "up" ? $up_region : $down_region}] $xp -0.36

    # grounded metal1 over the channels of a quiet pair
    if {$quiet} {
        set mid [expr {$height / 2.0}]
        urect m1 [expr {$x - 0.145}] [expr {$mid - 0.15}] [expr {[lindex $stripsp end] + 0.3}] [expr {$mid + 0.15}]
        urect m1 [expr {$x - 0.145}] 0.065 [expr {$x + 0.145}] $mid
    }
    set pair_flip ""
    return $width
}

# the mirrored x of a pair being drawn
proc fx {x} {
    global pair_flip pair_x0
    if {$pair_flip eq ""} { return $x }
    return [expr {$pair_flip - ($x - $pair_x0)}]
}

# a reach from a pair at row coordinates x, u
proc preach {net region x u} {
    reach $net $region [fx $x] [uy $u]
}

# fingers of one device, split until none is wider than the limit
proc drawn_device {name up} {
    global switch_table quiet_switches finger_limit
    lassign [dict get $switch_table $name] model width length fingers drain gate source
    set quiet 0
    foreach pattern $quiet_switches {
        if {[string match $pattern $name]} { set quiet 1 }
    }
    if {$up eq $drain} {
        set down $source
    } elseif {$up eq $source} {
        set down $drain
    } else {
        error "$name has no terminal $up"
    }
    set limit [dict get $finger_limit [expr {$quiet ? "quiet" : "plain"}]]
    set fingers [expr {$fingers * int(ceil(double($width) / $fingers / $limit - 1e-9))}]
    return [list $quiet [list $model $fingers [expr {double($width) / $fingers}] $length $up $down $gate]]
}

# diffusion edge of a row below y and above y, each with the usual gap
proc row_below {y height} { return [expr {$y - 0.6 - $height - 0.52}] }
proc row_above {y} { return [expr {$y + 0.6 + 1.0}] }

# tallest finger of a row's elements
proc row_height {elements} {
    set height 0
    foreach element $elements {
        if {[string is double -strict $element]} continue
        lassign $element pair up
        foreach name [split $pair /] {
            lassign [drawn_device $name $up] quiet device
            set height [expr {max($height, [lindex $device 2])}]
        }
    }
    return $height
}

# Places a row of pairs from x, neighbours sharing their taps. Each element
# is {nfet/pfet up ?route?}; a number skips that much width and starts a new
# run of shared taps. Returns the end.
proc place_row {y side up_region down_region x elements} {
    global row_y row_side placed
    set row_y $y
    set row_side $side
    set flip 0
    foreach element $elements {
        if {[string is double -strict $element]} {
            set x [expr {$x + $element}]
            set flip 0
            continue
        }
        lassign $element pair up route
        set devices {}
        set quiet 0
        foreach name [split $pair /] {
            lassign [drawn_device $name $up] q device
            set quiet [expr {$quiet || $q}]
            lappend devices $device
            lappend placed $name
        }
        set x [expr {$x + [draw_pair $x {*}$devices $quiet $route $flip $up_region $down_region]}]
        set flip [expr {!$flip}]
    }
    return $x
}

# ==============================================================================
# Build
# ==============================================================================

set switch_table [dict create]
foreach {name model width length fingers drain gate source body} $switches {
    dict set switch_table $name [list $model $width $length $fingers $drain $gate $source $body]
}

# the table must still agree with the schematic
set handle [open spice/cayef_array.spice]
set schematic [dict create]
foreach line [split [read $handle] \n] {
    if {![regexp {^XM(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)(.*)$} $line \
            - name drain gate source body model parameters]} continue
    set fingers 1
    regexp {\mw=(\S+)} $parameters - width
    regexp {\ml=(\S+)} $parameters - length
    regexp {\mnf=(\S+)} $parameters - fingers
    dict set schematic M$name [list $model $width $length $fingers $drain $gate $source $body]
}
close $handle
if {[dict size $schematic] != [dict size $switch_table]} {
    error "the schematic has [dict size $schematic] switches, the table [dict size $switch_table]"
}
dict for {name entry} $schematic {
    if {![dict exists $switch_table $name]} { error "$name of the schematic is not in the table" }
    foreach value $entry other [dict get $switch_table $name] {
        if {$value ne $other && !([string is double -strict $value] && $value == $other)} {
            error "$name differs from the schematic: $entry"
        }
    }
}

set regions [dict create]
set reaches [dict create]
set risers {}
set placed {}
set spine_points [dict create]
set track_labels [dict create]
set stubs {}

load cayef_array -silent
drc off
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Row 1 under the V grid: summing nodes, then the switches on them
# ------------------------------------------------------------------------------

# The CE top switches lie under the CE block, mirrored about its centre with
# p and n exchanged, as its columns are.
set row1 {
    -13.2
    {MFRP1/MFRP2 s1p} {MFRN1/MFRN2 s1n}
    55.26
    {MATP1/MATP2 s1p} {MBTP1/MBTP2 s1p} {MBTN1/MBTN2 s1n} {MATN1/MATN2 s1n}
    30.32
    {MR1N1/MR1N2 s1n} {MR1P1/MR1P2 s1p}
}
# the summing-node buses start below the pads of the metal5 hops
set y [region s1 -4.6 -1 right {vss s1p vss s1n vss} $bus_pitch $bus_width]
set y1 [row_below $y [row_height $row1]]
set y [region row1 [expr {$y1 - 1.0 - 0.6}] -1 right {
    vss {ftp vop} vss {ftn von} vss tap vss tbn vss tbp vss tan vss
    rst1 rst1_b sat sat_b sbt sbt_b vdd vss
}]
set bottom_edge $y
place_row $y1 1 s1 row1 0 $row1

# ------------------------------------------------------------------------------
# V grid, its landing tracks and the V row
# ------------------------------------------------------------------------------

# the landing tracks start above the lanes' metal4 turns
set y [region vland 35.0 1 right {
    vss b2ep vss b2en vss bxp vss bxn vss {} vop {} vss {} von {} vss
    bap vss ban vss bbp vss bbn vss
    p1 p1_b {p2 sas} {p2_b sas_b} sbs sbs_b sad sad_b sbd sbd_b vdd vss
}]
# The CE bank switches lie over the CE block, mirrored about the centre of its
# lanes with p and n exchanged, and the bank shorts sit at that centre. The
# shorts take the n net as the up net, because that leaves the p and n nets of
# a bank the same capacitance to vss; the p net keeps 0.26 fF more to vdd.
set vrow {
    {M2ES1/M2ES2 b2ep down} {MXS1/MXS2 bxp down} {MXIP1/MXIP2 inp} {MXIN1/MXIN2 inn}
    10.96
    {MASP1/MASP2 eop} {MBSP1/MBSP2 eop} {MBDS1/MBDS2 bbn down}
    {MADS1/MADS2 ban down} {MBSN1/MBSN2 eon} {MASN1/MASN2 eon}
    {M2EP1/M2EP2 eon} {M2EN1/M2EN2 eop}
}
set yv [row_above $y]
set y [expr {$yv + [row_height $vrow] + 0.52 + 0.6}]
set y [region trunk $y 1 both {
    vss {} eop {} vss {} eon {} vss {inp vop} vss {inn von} vss refp vss refn vss
    p1 p1_b p2 p2_b vdd vss
}]
set trunk_end $y
place_row $yv 1 trunk vland 6.0 $vrow
set v_exits [draw_grid $v_grid $v_columns vland]

# ------------------------------------------------------------------------------
# E row, its landing tracks, the E grid and row 9
# ------------------------------------------------------------------------------

# MVS starts the row next to the phase risers, the DAC pairs follow in the
# order of their columns, and MVP and MVN end it next to the V-line risers,
# which keeps the trunk's phase and V-line tracks short.
set erow {
    {MVS1/MVS2 bvp up}
    {MD0P2/MD0P1 d0p} {MD0S1/MD0S2 d0p up} {MD0N2/MD0N1 d0n}
    {MD1P2/MD1P1 d1p} {MD1S1/MD1S2 d1p up} {MD1N2/MD1N1 d1n}
    {MD2P2/MD2P1 d2p} {MD2S1/MD2S2 d2p up} {MD2N2/MD2N1 d2n}
    {MD6P2/MD6P1 d6p} {MD6S1/MD6S2 d6p up} {MD6N2/MD6N1 d6n}
    {MD5P2/MD5P1 d5p} {MD5S1/MD5S2 d5p up} {MD5N2/MD5N1 d5n}
    {MD4P2/MD4P1 d4p} {MD4S1/MD4S2 d4p up} {MD4N2/MD4N1 d4n}
    {MD3P2/MD3P1 d3p} {MD3S1/MD3S2 d3p up} {MD3N2/MD3N1 d3n}
    22.0
    {MVP1/MVP2 bvp} {MVN1/MVN2 bvn}
}
set ye [row_above $y]
set y [expr {$ye + [row_height $erow] + 0.52 + 0.6}]
set y [region eland $y 1 right {
    vss bvp vss bvn vss {} eop {} vss {} eon {} vss
    {d0p d5p} {d0n d5n} {d1p d4p} {d1n d4n} {d2p d3p} {d2n d3n} d6p d6n vss
}]
set stub_nets {
    dhp0 dhp1 dhp2 dhp3 dhp4 dhp5 dhp6 dlp0 dlp1 dlp2 dlp3 dlp4 dlp5 dlp6
    dhn0 dhn1 dhn2 dhn3 dhn4 dhn5 dhn6 dln0 dln1 dln2 dln3 dln4 dln5 dln6
}
place_row $ye 1 eland trunk 2.0 $erow

dict set e_grid y0 [expr {$y + 5.2}]
set e_top [expr {[dict get $e_grid y0] + 3 * [dict get $e_grid pitch_y]}]
set y [region s2 [expr {$e_top + 1.71 + 1.09 + 1.7}] 1 right {vss s2p vss s2n vss} $bus_pitch $bus_width]
set e_exits [draw_grid $e_grid $e_columns eland]

set row9 {{MR2N1/MR2N2 s2n} {MR2P1/MR2P2 s2p}}
set y9 [expr {$y + 0.6 + [row_height $row9] + 0.52}]
set y [region row9 [expr {$y9 + 1.0 + 0.6}] 1 right {vss eop vss eon vss rst2 rst2_b vdd vss}]
place_row $y9 -1 s2 row9 104.0 $row9

# ------------------------------------------------------------------------------
# Trim grid and the trim rows above it
# ------------------------------------------------------------------------------

set y [region tland [expr {$trunk_end + 1.0}] 1 left {bt0p bt0n mt0p mt0n trim0 trim0_b p1 p1_b p2 p2_b vdd vss}]
# Each bit has a row of its own, built from bit 0's elements with the bit
# number replaced. The region above a row holds its E lines and the next
# row's bottom plates, sampling nodes, code and phases.
set bits {
    {MI0N/MI0P trim0_b down}
    {MT0P1/MT0P2 mt0p down} {MT0S1/MT0S2 bt0p down} {MT0N1/MT0N2 mt0n down}
    {MT0P3/MT0P4 eon} {MT0P5/MT0P6 eop} {MT0N3/MT0N4 eop} {MT0N5/MT0N6 eon}
}
set trim_rows {}
set below tland
foreach bit {0 1 2 3} {
    set elements [string map [list 0 $bit] $bits]
    set yt [row_above $y]
    set y [expr {$yt + [row_height $elements] + 0.52 + 0.6}]
    set next [expr {$bit + 1}]
    if {$bit < 3} {
        set y [region trim$bit $y 1 left [string map [list N $next] {
            eop eon btNp btNn mtNp mtNn trimN trimN_b p1 p1_b p2 p2_b vdd vss
        }]]
    } else {
        set y [region trim$bit $y 1 left {eop eon bfp bfn p1 p1_b p2 p2_b vdd vss}]
    }
    lappend trim_rows $yt $below trim$bit $elements
    set below trim$bit
}
set fixed {{MFXP1/MFXP2 eon} {MFXN1/MFXN2 eop} {MFXS1/MFXS2 bfp down}}
set yt [row_above $y]
set y [expr {$yt + [row_height $fixed] + 0.52 + 0.6}]
set y [region trim4 $y 1 left {eop eon vss}]
lappend trim_rows $yt trim3 trim4 $fixed
set trim_exits [draw_grid $trim_grid $trim_columns tland {
    bt1p trim0 bt1n trim0 bt2p trim1 bt2n trim1 bt3p trim2 bt3n trim2 bfp trim3 bfn trim3
}]
foreach {yt down up elements} $trim_rows {
    place_row $yt 1 $up $down -43.6 $elements
}

# ------------------------------------------------------------------------------
# Exits, risers and tracks
# ------------------------------------------------------------------------------

foreach exit [concat $v_exits $trim_exits] {
    lassign $exit net x y
    reach $net [expr {$net in {s1p s1n} ? "s1" : "row1"}] $x $y m4
}
foreach exit $e_exits {
    lassign $exit net x y
    reach $net s2 $x $y m4
}

riser vop [dict get $riser_x vop] {row1 vland trunk}
riser von [dict get $riser_x von] {row1 vland trunk}
riser eop [dict get $riser_x eop] {trunk eland row9}
riser eon [dict get $riser_x eon] {trunk eland row9}
riser eop [dict get $riser_x eop_trim] {trunk trim0 trim1 trim2 trim3 trim4}
riser eon [dict get $riser_x eon_trim] {trunk trim0 trim1 trim2 trim3 trim4}
foreach net {p1 p1_b p2 p2_b} {
    riser $net [dict get $riser_x $net] {vland trunk tland trim0 trim1 trim2 trim3}
}

draw_tracks

# DAC gates end on short labelled stubs toward the trunk
foreach stub $stubs {
    lassign $stub net x y dir
    vertical m2 $x $y [expr {$y + $dir * 0.9}] 0.26
    box values [um $x] [um [expr {$y + $dir * 0.75}]] [um $x] [um [expr {$y + $dir * 0.75}]]
    label $net c m2
}

# ------------------------------------------------------------------------------
# Port labels and output
# ------------------------------------------------------------------------------

set ports {
    inp inn s1p s1n vop von s2p s2n eop eon refp refn
    rst1 rst1_b rst2 rst2_b p1 p1_b p2 p2_b sat sat_b sas sas_b sad sad_b
    sbt sbt_b sbs sbs_b sbd sbd_b trim3 trim2 trim1 trim0
}
foreach port $ports {
    if {![dict exists $track_labels $port]} { error "port $port has no track" }
    lassign [dict get $track_labels $port] y x
    box values [um [expr {$x + 0.2}]] [um $y] [um [expr {$x + 0.2}]] [um $y]
    label $port c m3
}
foreach {net x} $spine_right {
    box values [um $x] [um [expr {$bottom_edge + 1.0}]] [um $x] [um [expr {$bottom_edge + 1.0}]]
    label $net c m4
}

set missing {}
dict for {name entry} $switch_table {
    if {$name ni $placed} { lappend missing $name }
}
if {[llength $missing] > 0} { error "switches in no row: $missing" }
if {[llength [lsort -unique $placed]] != [llength $placed]} { error "a switch is placed twice" }

select top cell
units microns
lassign [box values] left bottom right top
puts "array_layout: [llength $placed] switches, [format %.2f [expr {$right - $left}]] x [format %.2f [expr {$top - $bottom}]] um"

file mkdir build/layout
gds write build/layout/cayef_array.gds
quit -noprompt
