  let after = {{after}}
  let reruns = 0
  let settled = 0
  while settled = 0
    let st = dend + after
    tran 1p $&st 0 {{max_step}}
    let qend = v(q)[length(time) - 1]
    if abs(qend - {{q_final}}) < {{settle_tol}}
      let settled = 1
    else
      let after = after * 2
      let reruns = reruns + 1
      if reruns > {{max_grow}}
        echo "@@ error=not_settled {{point}} st=$&st qend=$&qend"
        quit 1
      end
      destroy all
    end
  end