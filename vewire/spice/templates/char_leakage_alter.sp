  let x = s_{{pin}}[k]
  alterparam v_{{pin}} = $&x