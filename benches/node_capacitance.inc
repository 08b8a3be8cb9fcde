op
let supply_level = v(node_supply)
set supply = "$&supply_level"
foreach fraction 0 0.1 0.2 0.3 0.4
  let level = $fraction*$supply
  set level_text = "$&level"
  alter vnode dc = $&level
  ac lin 1 1e7 1e7
  let farads = -imag(i(vnode))/(2*pi*1e7)
  echo "$level_text $&farads" >> node.data
end
