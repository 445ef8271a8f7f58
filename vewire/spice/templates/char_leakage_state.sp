compose s_{{pin}} values {{values}}