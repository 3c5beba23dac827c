* Row decoder: two 2-to-4 predecoders and 16 gated wordline drivers

.subckt row_decoder a1 a1b a2 a2b a3 a3b a4 a4b wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* PREDECODE A, ADDR[2:1], GATED BY WLEN
xna0a pan0 a1b na0a vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u $ stack of three, widened to match a single 0.5u device
xna0b na0a a2b na0b vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xna0c na0b wlen vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xpa0a pan0 a1b vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa0b pan0 a2b vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa0c pan0 wlen vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xia0n pa0 pan0 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u $ drives four row gates and their wire
xia0p pa0 pan0 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

xna1a pan1 a1 na1a vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xna1b na1a a2b na1b vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xna1c na1b wlen vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xpa1a pan1 a1 vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa1b pan1 a2b vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa1c pan1 wlen vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xia1n pa1 pan1 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xia1p pa1 pan1 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

xna2a pan2 a1b na2a vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xna2b na2a a2 na2b vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xna2c na2b wlen vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xpa2a pan2 a1b vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa2b pan2 a2 vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa2c pan2 wlen vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xia2n pa2 pan2 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xia2p pa2 pan2 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

xna3a pan3 a1 na3a vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xna3b na3a a2 na3b vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xna3c na3b wlen vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xpa3a pan3 a1 vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa3b pan3 a2 vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpa3c pan3 wlen vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xia3n pa3 pan3 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xia3p pa3 pan3 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

* PREDECODE B, ADDR[4:3]
xnb0a pbn0 a3b nb0 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnb0b nb0 a4b vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpb0a pbn0 a3b vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpb0b pbn0 a4b vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xib0n pb0 pbn0 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xib0p pb0 pbn0 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

xnb1a pbn1 a3 nb1 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnb1b nb1 a4b vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpb1a pbn1 a3 vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpb1b pbn1 a4b vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xib1n pb1 pbn1 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xib1p pb1 pbn1 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

xnb2a pbn2 a3b nb2 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnb2b nb2 a4 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpb2a pbn2 a3b vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpb2b pbn2 a4 vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xib2n pb2 pbn2 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xib2p pb2 pbn2 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

xnb3a pbn3 a3 nb3 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnb3b nb3 a4 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpb3a pbn3 a3 vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xpb3b pbn3 a4 vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xib3n pb3 pbn3 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xib3p pb3 pbn3 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

* WORDLINE DRIVERS
xnr0a wln0 pa0 nr0 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u $ row NAND, series pair
xnr0b nr0 pb0 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr0a wln0 pa0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr0b wln0 pb0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr0n wl0 wln0 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u $ 32 access gates and 13 fF of wire
xdr0p wl0 wln0 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr1a wln1 pa1 nr1 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr1b nr1 pb0 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr1a wln1 pa1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr1b wln1 pb0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr1n wl1 wln1 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr1p wl1 wln1 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr2a wln2 pa2 nr2 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr2b nr2 pb0 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr2a wln2 pa2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr2b wln2 pb0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr2n wl2 wln2 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr2p wl2 wln2 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr3a wln3 pa3 nr3 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr3b nr3 pb0 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr3a wln3 pa3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr3b wln3 pb0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr3n wl3 wln3 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr3p wl3 wln3 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr4a wln4 pa0 nr4 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr4b nr4 pb1 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr4a wln4 pa0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr4b wln4 pb1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr4n wl4 wln4 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr4p wl4 wln4 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr5a wln5 pa1 nr5 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr5b nr5 pb1 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr5a wln5 pa1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr5b wln5 pb1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr5n wl5 wln5 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr5p wl5 wln5 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr6a wln6 pa2 nr6 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr6b nr6 pb1 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr6a wln6 pa2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr6b wln6 pb1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr6n wl6 wln6 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr6p wl6 wln6 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr7a wln7 pa3 nr7 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr7b nr7 pb1 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr7a wln7 pa3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr7b wln7 pb1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr7n wl7 wln7 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr7p wl7 wln7 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr8a wln8 pa0 nr8 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr8b nr8 pb2 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr8a wln8 pa0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr8b wln8 pb2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr8n wl8 wln8 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr8p wl8 wln8 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr9a wln9 pa1 nr9 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr9b nr9 pb2 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr9a wln9 pa1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr9b wln9 pb2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr9n wl9 wln9 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr9p wl9 wln9 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr10a wln10 pa2 nr10 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr10b nr10 pb2 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr10a wln10 pa2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr10b wln10 pb2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr10n wl10 wln10 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr10p wl10 wln10 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr11a wln11 pa3 nr11 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr11b nr11 pb2 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr11a wln11 pa3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr11b wln11 pb2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr11n wl11 wln11 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr11p wl11 wln11 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr12a wln12 pa0 nr12 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr12b nr12 pb3 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr12a wln12 pa0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr12b wln12 pb3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr12n wl12 wln12 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr12p wl12 wln12 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr13a wln13 pa1 nr13 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr13b nr13 pb3 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr13a wln13 pa1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr13b wln13 pb3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr13n wl13 wln13 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr13p wl13 wln13 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr14a wln14 pa2 nr14 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr14b nr14 pb3 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr14a wln14 pa2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr14b wln14 pb3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr14n wl14 wln14 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr14p wl14 wln14 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xnr15a wln15 pa3 nr15 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xnr15b nr15 pb3 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr15a wln15 pa3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xpr15b wln15 pb3 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xdr15n wl15 wln15 vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xdr15p wl15 wln15 vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
.ends
