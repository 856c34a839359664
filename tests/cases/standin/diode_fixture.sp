vfixture fixture_vdd 0 1.2
ifixture fixture_vdd VN 50u
xfixture VN VN VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
