  if r ne rprev
    let grow = 1
    let rprev = r
  end