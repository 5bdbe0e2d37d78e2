* Awakey critical row on the read chain

* time the read and decode the address
XTIMER vdd 0 re a0 a1 srd pgm wlen hdren blpre keepen sae done p0 p1 p2 p3 gsel0 gsel1 gsel2 gsel3 awakey_timer
XDEC vdd 0 a2 a3 a4 wlen pwsen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pwsb0 pwsb1 pwsb2 pwsb3 pwsb4 pwsb5 pwsb6 pwsb7
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 awakey_decoder

* drive the headers of row 7
XHD_7_0 vdd 0 rsel7 gsel0 hdren puen hdrb_7_0 pub_7_0 awakey_header_driver
XHD_7_1 vdd 0 rsel7 gsel1 hdren puen hdrb_7_1 pub_7_1 awakey_header_driver
XHD_7_2 vdd 0 rsel7 gsel2 hdren puen hdrb_7_2 pub_7_2 awakey_header_driver
XHD_7_3 vdd 0 rsel7 gsel3 hdren puen hdrb_7_3 pub_7_3 awakey_header_driver

* place the four groups of row 7
XG_7_0 vdd 0 vssp pwsb7 wl7 bl0 bl1 bl2 bl3 in_low0 in_low1 in_low2 in_low3 hdrb_7_0 pub_7_0 ht_7_0 fb_7_0_0 fb_7_0_1 fb_7_0_2 fb_7_0_3 awakey_group
XG_7_1 vdd 0 vssp pwsb7 wl7 bl4 bl5 bl6 bl7 in_low4 in_low5 in_low6 in_low7 hdrb_7_1 pub_7_1 ht_7_1 fb_7_1_0 fb_7_1_1 fb_7_1_2 fb_7_1_3 awakey_group
XG_7_2 vdd 0 vssp pwsb7 wl7 bl8 bl9 bl10 bl11 in_low8 in_low9 in_low10 in_low11 hdrb_7_2 pub_7_2 ht_7_2 fb_7_2_0 fb_7_2_1 fb_7_2_2 fb_7_2_3 awakey_group
XG_7_3 vdd 0 vssp pwsb7 wl7 bl12 bl13 bl14 bl15 in_low12 in_low13 in_low14 in_low15 hdrb_7_3 pub_7_3 ht_7_3 fb_7_3_0 fb_7_3_1 fb_7_3_2 fb_7_3_3 awakey_group

* sense through the columns
XCOL0 vdd 0 bl0 bl1 bl2 bl3 p0 p1 p2 p3 blpre keepen margin prog0 prog1 prog2 prog3 in_low0 in_low1 in_low2 in_low3 sa0 awakey_column
XCOL1 vdd 0 bl4 bl5 bl6 bl7 p0 p1 p2 p3 blpre keepen margin prog4 prog5 prog6 prog7 in_low4 in_low5 in_low6 in_low7 sa1 awakey_column
XCOL2 vdd 0 bl8 bl9 bl10 bl11 p0 p1 p2 p3 blpre keepen margin prog8 prog9 prog10 prog11 in_low8 in_low9 in_low10 in_low11 sa2 awakey_column
XCOL3 vdd 0 bl12 bl13 bl14 bl15 p0 p1 p2 p3 blpre keepen margin prog12 prog13 prog14 prog15 in_low12 in_low13 in_low14 in_low15 sa3 awakey_column
XSENSE0 vdd 0 sa0 vref sae dout0 awakey_sense
XSENSE1 vdd 0 sa1 vref sae dout1 awakey_sense
XSENSE2 vdd 0 sa2 vref sae dout2 awakey_sense
XSENSE3 vdd 0 sa3 vref sae dout3 awakey_sense
XREF vdd 0 vref awakey_reference

* load the word lines of rows 0 to 6 with their read devices
XLWL0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XLWL1 0 wl1 0 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XLWL2 0 wl2 0 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XLWL3 0 wl3 0 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XLWL4 0 wl4 0 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XLWL5 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XLWL6 0 wl6 0 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320

* load each bitline with the read devices of rows 0 to 6
XLBL0 vdd 0 bl0 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL1 vdd 0 bl1 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL2 vdd 0 bl2 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL3 vdd 0 bl3 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL4 vdd 0 bl4 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL5 vdd 0 bl5 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL6 vdd 0 bl6 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL7 vdd 0 bl7 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL8 vdd 0 bl8 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL9 vdd 0 bl9 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL10 vdd 0 bl10 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL11 vdd 0 bl11 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL12 vdd 0 bl12 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL13 vdd 0 bl13 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL14 vdd 0 bl14 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140
XLBL15 vdd 0 bl15 0 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=20.3 pd=126 ps=140

* load the power switch lines of rows 0 to 6 with their 16 cells
XLPWSB0P vdd pwsb0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB0N 0 pwsb0 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=40.9 ps=40.9
XLPWSB1P vdd pwsb1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB1N 0 pwsb1 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=40.9 ps=40.9
XLPWSB2P vdd pwsb2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB2N 0 pwsb2 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=40.9 ps=40.9
XLPWSB3P vdd pwsb3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB3N 0 pwsb3 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=40.9 ps=40.9
XLPWSB4P vdd pwsb4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB4N 0 pwsb4 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=40.9 ps=40.9
XLPWSB5P vdd pwsb5 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB5N 0 pwsb5 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=40.9 ps=40.9
XLPWSB6P vdd pwsb6 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB6N 0 pwsb6 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=40.9 ps=40.9

* load IN_LOW with the cells of rows 0 to 6
XLIN_LOW0P vdd in_low0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW0N 0 in_low0 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW1P vdd in_low1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW1N 0 in_low1 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW2P vdd in_low2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW2N 0 in_low2 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW3P vdd in_low3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW3N 0 in_low3 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW4P vdd in_low4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW4N 0 in_low4 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW5P vdd in_low5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW5N 0 in_low5 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW6P vdd in_low6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW6N 0 in_low6 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW7P vdd in_low7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW7N 0 in_low7 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW8P vdd in_low8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW8N 0 in_low8 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW9P vdd in_low9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW9N 0 in_low9 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW10P vdd in_low10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW10N 0 in_low10 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW11P vdd in_low11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW11N 0 in_low11 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW12P vdd in_low12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW12N 0 in_low12 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW13P vdd in_low13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW13N 0 in_low13 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW14P vdd in_low14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW14N 0 in_low14 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW15P vdd in_low15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XLIN_LOW15N 0 in_low15 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.5 ad=0.8526 as=0.8526 pd=6.46 ps=6.46

* load the select lines with the other 28 header drivers
* A driver puts 3.5/5 um of gate on its RSEL, 1.5/3 um on GSEL and HDREN, and 2/2 um on PUEN.
XLRSEL0P vdd rsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XLRSEL0N 0 rsel0 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLRSEL1P vdd rsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XLRSEL1N 0 rsel1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLRSEL2P vdd rsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XLRSEL2N 0 rsel2 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLRSEL3P vdd rsel3 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XLRSEL3N 0 rsel3 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLRSEL4P vdd rsel4 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XLRSEL4N 0 rsel4 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLRSEL5P vdd rsel5 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XLRSEL5N 0 rsel5 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLRSEL6P vdd rsel6 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XLRSEL6N 0 rsel6 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLGSEL0P vdd gsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XLGSEL0N 0 gsel0 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLGSEL1P vdd gsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XLGSEL1N 0 gsel1 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLGSEL2P vdd gsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XLGSEL2N 0 gsel2 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLGSEL3P vdd gsel3 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XLGSEL3N 0 gsel3 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLHDRENP vdd hdren vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58
XLHDRENN 0 hdren 0 0 sky130_fd_pr__nfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58
XLPUENP vdd puen vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.58 ps=112.58
XLPUENN 0 puen 0 0 sky130_fd_pr__nfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.58 ps=112.58

* add the array lines outside row 7's drawn groups, from the extracted tile as in the
* critical netlist (tests/tile/run.sh keeps them equal)
CW_BL0 bl0 0 124.6f
CW_IN_LOW0 in_low0 0 78.4f
CW_BL1 bl1 0 124.6f
CW_IN_LOW1 in_low1 0 78.4f
CW_BL2 bl2 0 124.6f
CW_IN_LOW2 in_low2 0 78.4f
CW_BL3 bl3 0 124.6f
CW_IN_LOW3 in_low3 0 78.4f
CW_BL4 bl4 0 124.6f
CW_IN_LOW4 in_low4 0 78.4f
CW_BL5 bl5 0 124.6f
CW_IN_LOW5 in_low5 0 78.4f
CW_BL6 bl6 0 124.6f
CW_IN_LOW6 in_low6 0 78.4f
CW_BL7 bl7 0 124.6f
CW_IN_LOW7 in_low7 0 78.4f
CW_BL8 bl8 0 124.6f
CW_IN_LOW8 in_low8 0 78.4f
CW_BL9 bl9 0 124.6f
CW_IN_LOW9 in_low9 0 78.4f
CW_BL10 bl10 0 124.6f
CW_IN_LOW10 in_low10 0 78.4f
CW_BL11 bl11 0 124.6f
CW_IN_LOW11 in_low11 0 78.4f
CW_BL12 bl12 0 124.6f
CW_IN_LOW12 in_low12 0 78.4f
CW_BL13 bl13 0 124.6f
CW_IN_LOW13 in_low13 0 78.4f
CW_BL14 bl14 0 124.6f
CW_IN_LOW14 in_low14 0 78.4f
CW_BL15 bl15 0 124.6f
CW_IN_LOW15 in_low15 0 78.4f
CW_WL0 wl0 0 55.6f
CW_PWSB0 pwsb0 0 157.2f
CW_WL1 wl1 0 55.6f
CW_PWSB1 pwsb1 0 157.2f
CW_WL2 wl2 0 55.6f
CW_PWSB2 pwsb2 0 157.2f
CW_WL3 wl3 0 55.6f
CW_PWSB3 pwsb3 0 157.2f
CW_WL4 wl4 0 55.6f
CW_PWSB4 pwsb4 0 157.2f
CW_WL5 wl5 0 55.6f
CW_PWSB5 pwsb5 0 157.2f
CW_WL6 wl6 0 55.6f
CW_PWSB6 pwsb6 0 157.2f

* add the periphery wire estimates of the critical netlist and the pins
CW_RSEL0 rsel0 0 50f
CW_RSEL1 rsel1 0 50f
CW_RSEL2 rsel2 0 50f
CW_RSEL3 rsel3 0 50f
CW_RSEL4 rsel4 0 50f
CW_RSEL5 rsel5 0 50f
CW_RSEL6 rsel6 0 50f
CW_RSEL7 rsel7 0 50f
CW_GSEL0 gsel0 0 20f
CW_GSEL1 gsel1 0 20f
CW_GSEL2 gsel2 0 20f
CW_GSEL3 gsel3 0 20f
CW_HDREN hdren 0 60f
CW_SAE sae 0 50f
CW_VREF vref 0 50f
CW_BLPRE blpre 0 50f
CW_KEEPEN keepen 0 50f
CW_P0 p0 0 50f
CW_P1 p1 0 50f
CW_P2 p2 0 50f
CW_P3 p3 0 50f
CDOUT0 dout0 0 50f
CDOUT1 dout1 0 50f
CDOUT2 dout2 0 50f
CDOUT3 dout3 0 50f
CDONE done 0 50f
