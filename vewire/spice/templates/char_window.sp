  let reruns = 0
  let settled = 0
  while settled = 0
    let st = {{t0}} + r + (stops[k] - {{t0}} - r) * grow
    tran 1p $&st 0 $&mx
    let vend = v({{node}})[length(time) - 1]
    if abs(vend - {{v_final}}) < {{settle_tol}}
      let settled = 1
    else
      let grow = grow * 2
      let reruns = reruns + 1
      if reruns > {{max_grow}}
        echo "@@ error=not_settled ramp=$&r load=$&c stop=$&st vend=$&vend"
        quit 1
      end
    end
  end