Rs_pi{{k}} in pi{{k}}_near 'rs'
{{pi}}
