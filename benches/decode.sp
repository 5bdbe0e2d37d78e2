Awakey address decode
.include $ROOT/benches/include/pins.sp

* power the core and the pin buffers
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* count the address from 0 to 31 in slots of 24 ns, twice
Va0 a0_in 0 PULSE(0 {vdd} 24n 0.2n 0.2n 23.8n 48n)
Va1 a1_in 0 PULSE(0 {vdd} 48n 0.2n 0.2n 47.8n 96n)
Va2 a2_in 0 PULSE(0 {vdd} 96n 0.2n 0.2n 95.8n 192n)
Va3 a3_in 0 PULSE(0 {vdd} 192n 0.2n 0.2n 191.8n 384n)
Va4 a4_in 0 PULSE(0 {vdd} 384n 0.2n 0.2n 383.8n 768n)

* read every address in the first pass, then program with the row powered
* PWSEN and PGM rise together because the sequencer programs a powered row.
Vre re_in 0 PULSE(0 {vdd} 4n 0.2n 0.2n 15.8n 24n 32)
Vpwsen pwsen_in 0 PWL(0 0 770n 0 770.2n {vdd})
Vpgm pgm_in 0 PWL(0 0 770n 0 770.2n {vdd})
Vlow low 0 0

* buffer the pins on the logic supply
XPINS vddl 0 re_in a0_in a1_in a2_in a3_in a4_in low low pgm_in pwsen_in low
+ low low low low low low low low low low low low low low low low
+ re a0 a1 a2 a3 a4 margin srd pgm pwsen puen
+ prog0 prog1 prog2 prog3 prog4 prog5 prog6 prog7 prog8 prog9 prog10 prog11 prog12 prog13 prog14 prog15
+ awakey_pin_buffers

* time the read and decode the address
XTIMER vdd 0 re a0 a1 srd pgm wlen hdren blpre keepen sae done p0 p1 p2 p3 gsel0 gsel1 gsel2 gsel3 awakey_timer
XDEC vdd 0 a2 a3 a4 wlen pwsen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pwsb0 pwsb1 pwsb2 pwsb3 pwsb4 pwsb5 pwsb6 pwsb7
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 awakey_decoder

* load each word line with the read devices of its 16 cells
* One device a row stands for the 16 stubs of the critical netlist, on one node for all bitlines.
XMR0 vdd wl0 bl 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XMR1 vdd wl1 bl 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XMR2 vdd wl2 bl 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XMR3 vdd wl3 bl 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XMR4 vdd wl4 bl 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XMR5 vdd wl5 bl 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XMR6 vdd wl6 bl 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XMR7 vdd wl7 bl 0 sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=46.4 pd=288 ps=320
XMPD bl blpre 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28

* load the power switch lines with 16 cells each
XLPWSB0P vdd pwsb0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB0N 0 pwsb0 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.846 as=5.846 pd=40.9 ps=40.9
XLPWSB1P vdd pwsb1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB1N 0 pwsb1 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.846 as=5.846 pd=40.9 ps=40.9
XLPWSB2P vdd pwsb2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB2N 0 pwsb2 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.846 as=5.846 pd=40.9 ps=40.9
XLPWSB3P vdd pwsb3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB3N 0 pwsb3 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.846 as=5.846 pd=40.9 ps=40.9
XLPWSB4P vdd pwsb4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB4N 0 pwsb4 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.846 as=5.846 pd=40.9 ps=40.9
XLPWSB5P vdd pwsb5 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB5N 0 pwsb5 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.846 as=5.846 pd=40.9 ps=40.9
XLPWSB6P vdd pwsb6 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB6N 0 pwsb6 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.846 as=5.846 pd=40.9 ps=40.9
XLPWSB7P vdd pwsb7 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPWSB7N 0 pwsb7 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.846 as=5.846 pd=40.9 ps=40.9

* load the select lines with every header driver on them
* A driver puts 3.5/5 um of gate on its RSEL and 1.5/3 um on its GSEL and on HDREN.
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
XLRSEL7P vdd rsel7 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XLRSEL7N 0 rsel7 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLGSEL0P vdd gsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLGSEL0N 0 gsel0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XLGSEL1P vdd gsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLGSEL1N 0 gsel1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XLGSEL2P vdd gsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLGSEL2N 0 gsel2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XLGSEL3P vdd gsel3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLGSEL3N 0 gsel3 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XLHDRENP vdd hdren vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XLHDRENN 0 hdren 0 0 sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6

* load the timer outputs with the columns and latches
XLP0P vdd p0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XLP0N 0 p0 0 0 sky130_fd_pr__nfet_01v8 w=9.04 l=0.15 ad=2.622 as=2.622 pd=18.66 ps=18.66
XLP1P vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XLP1N 0 p1 0 0 sky130_fd_pr__nfet_01v8 w=9.04 l=0.15 ad=2.622 as=2.622 pd=18.66 ps=18.66
XLP2P vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XLP2N 0 p2 0 0 sky130_fd_pr__nfet_01v8 w=9.04 l=0.15 ad=2.622 as=2.622 pd=18.66 ps=18.66
XLP3P vdd p3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XLP3N 0 p3 0 0 sky130_fd_pr__nfet_01v8 w=9.04 l=0.15 ad=2.622 as=2.622 pd=18.66 ps=18.66
XLSAEP vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XLSAEN 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLKEEPENP vdd keepen vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
XLKEEPENN 0 keepen 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46

* add the wire estimates of the critical netlist and the DONE pin
CW_WL0 wl0 0 50f
CW_WL1 wl1 0 50f
CW_WL2 wl2 0 50f
CW_WL3 wl3 0 50f
CW_WL4 wl4 0 50f
CW_WL5 wl5 0 50f
CW_WL6 wl6 0 50f
CW_WL7 wl7 0 50f
CW_PWSB0 pwsb0 0 50f
CW_PWSB1 pwsb1 0 50f
CW_PWSB2 pwsb2 0 50f
CW_PWSB3 pwsb3 0 50f
CW_PWSB4 pwsb4 0 50f
CW_PWSB5 pwsb5 0 50f
CW_PWSB6 pwsb6 0 50f
CW_PWSB7 pwsb7 0 50f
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
CW_P0 p0 0 50f
CW_P1 p1 0 50f
CW_P2 p2 0 50f
CW_P3 p3 0 50f
CW_HDREN hdren 0 60f
CW_SAE sae 0 50f
CW_BLPRE blpre 0 50f
CW_KEEPEN keepen 0 50f
CW_BL bl 0 480f
CG_WL7 wl7 0 32f
CG_PWSB7 pwsb7 0 24f
CDONE done 0 50f

.options bypass=1
.tran 0.1n 1536n 0 5n
.control
set num_threads=1
save vdd sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pwsb0 pwsb1 pwsb2 pwsb3 pwsb4 pwsb5 pwsb6 pwsb7 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 p0 p1 p2 p3 gsel0 gsel1 gsel2 gsel3
run
linearize

* set the threshold and the sample grid
let half = v(vdd)[0]/2
let step = time[1] - time[0]

* list the lines: WL0-7, PWSB0-7, RSEL0-7, P0-3, GSEL0-3
set lines = ( wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pwsb0 pwsb1 pwsb2 pwsb3 pwsb4 pwsb5 pwsb6 pwsb7 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 p0 p1 p2 p3 gsel0 gsel1 gsel2 gsel3 )
let line = vector(32)
let kind = floor(line/8)
let position = line - 8*kind

* check every line at every sample
let wrong = 0
let wl_selected_min = 1e3
let wl_unselected_max = -1e3
let margin_min = 1e3
let pass = 0
while pass lt 2
  let address = 0
  while address lt 32
    let row = floor(address/4)
    let bit = address - 4*row
    let slot = 24e-9*(32*pass + address)

    * sample a read as SAE rises, a program step late in its slot
    let sample = slot + 22e-9
    if pass eq 0
      let t_sense = -1
      let count = address + 1
      meas tran t_sense when v(sae)=$&half rise=$&count
      let sample = t_sense
    end

    * work out the side each line should be on
    let on_row = position eq row
    let expected = (kind eq 0) & on_row & (pass eq 0)
    let expected = expected | ((kind eq 1) & not(on_row & (pass eq 1)))
    let expected = expected | ((kind eq 2) & on_row)
    let expected = expected | ((kind eq 3) & (position eq bit))
    let expected = expected | ((kind eq 3) & (position ge 4) & ((pass eq 0) | (position eq bit + 4)))

    * count every line of a read wrong if SAE does not rise inside its RE pulse
    if (pass eq 0) & ((sample lt slot + 4e-9) | (sample gt slot + 20e-9))
      let wrong = wrong + 32
      echo "no sense enable in the read of address $&address"
    else
      let index = floor(sample/step + 0.5)
      let n = 0
      foreach name $lines
        let level = v($name)[index]
        let right = expected[n]
        if (level gt half) ne right
          let wrong = wrong + 1
          echo "wrong line: pass $&pass address $&address $name at $&level V"
        end
        let margin = (level - half)*(2*right - 1)
        if margin lt margin_min
          let margin_min = margin
        end
        if (kind[n] eq 0) & right & (level lt wl_selected_min)
          let wl_selected_min = level
        end
        if (kind[n] eq 0) & not(right) & (level gt wl_unselected_max)
          let wl_unselected_max = level
        end
        let n = n + 1
      end
    end
    let address = address + 1
  end
  let pass = pass + 1
end

echo "wl_selected_min_v = $&wl_selected_min"
echo "wl_unselected_max_v = $&wl_unselected_max"
echo "line_margin_min_v = $&margin_min"
echo "wrong_lines = $&wrong"
.endc
.end
