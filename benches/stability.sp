wacsf output buffer loop stability

VDD vdd 0 {vdd}
IREF vdd ibias 1u
VMODE mode 0 {vdd}
Xbias vdd 0 ibias mode vbpi vbns vbnl vbpo vbno wacsf_bias
Xout vdd 0 hp hn outp outn vbpo vbno xpa xpb xna xnb wacsf_outbuf

* Converter load, 2 pF
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1

* Hold nodes
VHP hp 0 0.5
VHN hn 0 0.5

* Tian loop probes
VPRP xpb xpa dc 0 ac 0
IINP 0 xpb dc 0 ac 0
VPRN xnb xna dc 0 ac 0
IINN 0 xnb dc 0 ac 0

.control
set num_threads=1

foreach mode scan lowpower
  strcmp lowpower $mode "scan"
  if $lowpower ne 0
    alter vmode dc = 0
  end
  foreach level 0.15 0.20 0.30 0.50 0.70 0.80 0.90
    alter vhp dc = $level
    alter vhn dc = $level
    foreach half p n
      destroy all

      * Voltage injection
      alter vpr$half acmag = 1
      alter iin$half acmag = 0
      ac dec 50 1 10g
      let voltage_ratio = -v(x{$half}a)/v(x{$half}b)
      set voltage_plot = $curplot

      * Current injection
      alter vpr$half acmag = 0
      alter iin$half acmag = 1
      ac dec 50 1 10g
      alter iin$half acmag = 0
      let margin = 1000
      let unity = 0
      let crossings = 0
      let dc_gain = 0
      let current_ratio = i(vpr$half)/(1 - i(vpr$half))
      let voltage_ratio = {$voltage_plot}.voltage_ratio
      let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
      let dc_gain = real(loop[0])

      * Worst margin at 0 dB
      let gain = mag(loop)
      let phase = 180/pi*cph(loop)
      let hertz = real(frequency)
      let points = length(gain)
      let k = 0
      while k < points - 1
        if gain[k] >= 1 & gain[k+1] < 1
          let share = ln(gain[k])/(ln(gain[k]) - ln(gain[k+1]))
          let crossing_hz = exp(ln(hertz[k]) + share*(ln(hertz[k+1]) - ln(hertz[k])))
          let crossing_margin = 180 + phase[k] + share*(phase[k+1] - phase[k])
          if crossing_margin < margin
            let margin = crossing_margin
            let unity = crossing_hz/1e6
          end
          let crossings = crossings + 1
        end
        let k = k + 1
      end

      * Reject an invalid loop
      echo case $mode level $level half $half
      if crossings > 0 & dc_gain > 1
        echo "phase_margin_deg = $&margin"
        echo "unity_gain_mhz = $&unity"
      else
        echo stability: no valid loop gain or no 0 dB crossing in this case
        set failed
      end
    end
  end
end

if $?failed
  echo stability: at least one case failed
  quit 1
end
.endc

.end
