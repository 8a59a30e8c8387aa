MDAC capacitors read by an AC current into each top plate

* both MDACs with every switch open
* qs and qa are low, so the input, DAC and VCM switches of every unit and of Cf
* are off, and each bottom plate can be driven alone.
Vdda vdda 0 {vdd}
Vcm vcm 0 1.5
Vrefp vrefp 0 2.1
Vrefn vrefn 0 0.9
Vin vin 0 1.5
Voff off 0 0
Xmdac1 vdda 0 vin vin m1_xp m1_xn vcm vcm off off off off off off off vrefp vrefn vcm off off off mdac
Xmdac2 vdda 0 vin vin m2_xp m2_xn vcm vcm off off off off off off off vrefp vrefn vcm off off off mdac

* hold each top plate at VCM through an ammeter
Vm1_xp vcm m1_xp 0
Vm1_xn vcm m1_xn 0
Vm2_xp vcm m2_xp 0
Vm2_xn vcm m2_xn 0

* drive each bottom plate of Cs and Cf at its sampled level
Vm1_bp1 xmdac1.bp1 0 dc 1.5 ac 0
Vm1_bp2 xmdac1.bp2 0 dc 1.5 ac 0
Vm1_bp3 xmdac1.bp3 0 dc 1.5 ac 0
Vm1_bp4 xmdac1.bp4 0 dc 1.5 ac 0
Vm1_bp5 xmdac1.bp5 0 dc 1.5 ac 0
Vm1_bp6 xmdac1.bp6 0 dc 1.5 ac 0
Vm1_bp7 xmdac1.bp7 0 dc 1.5 ac 0
Vm1_bp8 xmdac1.bp8 0 dc 1.5 ac 0
Vm1_bpf xmdac1.fp 0 dc 1.5 ac 0
Vm1_bn1 xmdac1.bn1 0 dc 1.5 ac 0
Vm1_bn2 xmdac1.bn2 0 dc 1.5 ac 0
Vm1_bn3 xmdac1.bn3 0 dc 1.5 ac 0
Vm1_bn4 xmdac1.bn4 0 dc 1.5 ac 0
Vm1_bn5 xmdac1.bn5 0 dc 1.5 ac 0
Vm1_bn6 xmdac1.bn6 0 dc 1.5 ac 0
Vm1_bn7 xmdac1.bn7 0 dc 1.5 ac 0
Vm1_bn8 xmdac1.bn8 0 dc 1.5 ac 0
Vm1_bnf xmdac1.fn 0 dc 1.5 ac 0
Vm2_bp1 xmdac2.bp1 0 dc 1.5 ac 0
Vm2_bp2 xmdac2.bp2 0 dc 1.5 ac 0
Vm2_bp3 xmdac2.bp3 0 dc 1.5 ac 0
Vm2_bp4 xmdac2.bp4 0 dc 1.5 ac 0
Vm2_bp5 xmdac2.bp5 0 dc 1.5 ac 0
Vm2_bp6 xmdac2.bp6 0 dc 1.5 ac 0
Vm2_bp7 xmdac2.bp7 0 dc 1.5 ac 0
Vm2_bp8 xmdac2.bp8 0 dc 1.5 ac 0
Vm2_bpf xmdac2.fp 0 dc 1.5 ac 0
Vm2_bn1 xmdac2.bn1 0 dc 1.5 ac 0
Vm2_bn2 xmdac2.bn2 0 dc 1.5 ac 0
Vm2_bn3 xmdac2.bn3 0 dc 1.5 ac 0
Vm2_bn4 xmdac2.bn4 0 dc 1.5 ac 0
Vm2_bn5 xmdac2.bn5 0 dc 1.5 ac 0
Vm2_bn6 xmdac2.bn6 0 dc 1.5 ac 0
Vm2_bn7 xmdac2.bn7 0 dc 1.5 ac 0
Vm2_bn8 xmdac2.bn8 0 dc 1.5 ac 0
Vm2_bnf xmdac2.fn 0 dc 1.5 ac 0

.control
* drive one unit of each side at a time, read C from the top-plate current
* The top plate sees only its own units, so the current into it at 1 MHz is
* 2 pi f C of the unit driven.
foreach unit 1 2 3 4 5 6 7 8 f
  foreach m m1 m2
    foreach s p n
      alter @v{$m}_b{$s}{$unit}[acmag] = 1
    end
  end
  ac lin 1 1meg 1meg
  foreach m m1 m2
    foreach s p n
      let cap_f = imag(i(v{$m}_x{$s}))/(2*pi*1e6)
      echo "cap {$m}_{$s}_{$unit} $&cap_f"
      alter @v{$m}_b{$s}{$unit}[acmag] = 0
    end
  end
end
.endc
.end
