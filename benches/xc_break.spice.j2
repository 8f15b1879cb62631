{#- Second measurement of DC gain, GBW, PM and gain margin (fullrate/crosscheck.py), independent of the
    loop-gain probe (benches/loopgain.spice.j2): the loop is broken at the inverting input by a 1 MH
    inductor from out (it closes the loop at DC, so the buffer biases itself) and 1 uF from inn to the AC
    drive (inn follows the drive for AC; 1 F left the sparse solver's AC answer noisy above 50 MHz at
    ss/125 C/1.62 V for opamp_b, PM 99 deg against the probe's 67). The deck writes its raw responses (wrdata) and Python computes
    every figure (crosscheck.break_figures); no .measure is shared with the probe bench.
      run 1  vac = 1:  v(out), v(inn) and the drive current: A(f) = -v(out)/v(inn) with the output
             loaded by the 2 pF only, and the input admittance of inn (the inductor's current removed)
      run 2  1 A AC into out, vac = 0: the open-loop output impedance Zout
    .pz (rad/s) of v(out)/v(inn): poles and zeros for the dominant and second pole, and the response
    they rebuild (crosscheck.pz_figures). -#}
* xc_break (loop broken by 1 MH / 1 uF at the inverting input; .pz) {{ label }}
{{ lib }}
{{ counts }}
.temp {{ temp|n }}
.include {{ netlist }}
vdd vdd 0 {{ vdd|n }}
vss vss 0 0
vin inp 0 dc {{ vcm|n }}
xdut inp fb out vdd vss {{ subckt }}
lb out fb 1e6
cb fb drv 1u
vac drv 0 dc 0 ac 1
iout 0 out dc 0 ac 0
cl out 0 {{ cl|n }}
.control
ac dec {{ ppd }} 1 10g
wrdata {{ data_a }} v(out) v(fb) i(vac)
alter vac acmag = 0
alter iout acmag = 1
ac dec {{ ppd }} 1 10g
wrdata {{ data_z }} v(out)
* .pz last: run first, its operating point left the AC analyses after it on another solution (opamp_b, ss)
pz fb 0 out 0 vol pz
print all > {{ data_pz }}
echo "RESULT done 1"
.endc
.end
