Rs_pi{{k}} in pi{{k}}_near 'rs'
Cpi{{k}}_near pi{{k}}_near 0 {{c_near}}
Rpi{{k}} pi{{k}}_near pi{{k}}_far {{r_pi}}
Cpi{{k}}_far pi{{k}}_far 0 {{c_far}}
