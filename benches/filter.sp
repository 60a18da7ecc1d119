loop filter sample switch, charge injection, forcing level and charge-packet response

vdd vdd 0 {vdd}
vlow level_low 0 0.2
vhigh level_high 0 0.42
vmid level_mid 0 0.3
vtie_high tie_high 0 {vdd}
vtie_low tie_low 0 0
* corner scales as voltages, for the charge and resistance figures
bcscale cscale 0 v={cscale}
rcscale cscale 0 1k
brscale rscale 0 v={rscale}
rrscale rscale 0 1k

* sample switch on resistance: 1 uA through the closed switch into vctrl held at the level, less the
* drop with no test current, since the forcing network's off drivers leak up to about 0.2 uA into in at ss
xron_low vdd 0 in_ron_low level_low c1_ron_low tie_high
+ tie_low tie_low tie_low tie_low tie_low tie_low tie_low loop_filter
iron_low 0 in_ron_low 1u
xron_high vdd 0 in_ron_high level_high c1_ron_high tie_high
+ tie_low tie_low tie_low tie_low tie_low tie_low tie_low loop_filter
iron_high 0 in_ron_high 1u

* leakage of the idle forcing network into the filter node, with in and vctrl held at 0.3 V
xleak vdd 0 level_mid vctrl_leak c1_leak tie_low
+ tie_low tie_low tie_low tie_low tie_low tie_low tie_low loop_filter
vleak vctrl_leak level_mid 0

* forcing network at code 32: level and Thevenin resistance at the filter node, 100 uA of trim current into in;
* the forced bench measures five codes at operating points, since this deck costs minutes a corner
xforce vdd 0 in_force vctrl_force c1_force tie_low
+ tie_high tie_high tie_low tie_low tie_low tie_low tie_low loop_filter
xforce_load vdd 0 in_force_load vctrl_force_load c1_force_load tie_low
+ tie_high tie_high tie_low tie_low tie_low tie_low tie_low loop_filter
iforce_load 0 in_force_load 100u

* sample pulses of 1 ns every 10 ns from 10 ns, through a two-inverter driver
* points every 2 ps for 200 ps after each edge hold the step there, longer steps fail at the switch edges
vsample_src sample_src 0 pwl(0n 0 10n 0 10.02n {vdd} 10.022n {vdd} 10.024n {vdd} 10.026n {vdd} 10.028n {vdd} 10.03n {vdd} 10.032n {vdd} 10.034n {vdd} 10.036n {vdd} 10.038n {vdd} 10.04n {vdd} 10.042n {vdd} 10.044n {vdd} 10.046n {vdd} 10.048n {vdd} 10.05n {vdd} 10.052n {vdd} 10.054n {vdd} 10.056n {vdd} 10.058n {vdd} 10.06n {vdd} 10.062n {vdd} 10.064n {vdd} 10.066n {vdd} 10.068n {vdd} 10.07n {vdd} 10.072n {vdd} 10.074n {vdd} 10.076n {vdd} 10.078n {vdd} 10.08n {vdd} 10.082n {vdd} 10.084n {vdd} 10.086n {vdd} 10.088n {vdd} 10.09n {vdd} 10.092n {vdd} 10.094n {vdd} 10.096n {vdd} 10.098n {vdd} 10.1n {vdd} 10.102n {vdd} 10.104n {vdd} 10.106n {vdd} 10.108n {vdd} 10.11n {vdd} 10.112n {vdd} 10.114n {vdd} 10.116n {vdd} 10.118n {vdd} 10.12n {vdd} 10.122n {vdd} 10.124n {vdd} 10.126n {vdd} 10.128n {vdd} 10.13n {vdd} 10.132n {vdd} 10.134n {vdd} 10.136n {vdd} 10.138n {vdd} 10.14n {vdd} 10.142n {vdd} 10.144n {vdd} 10.146n {vdd} 10.148n {vdd} 10.15n {vdd} 10.152n {vdd} 10.154n {vdd} 10.156n {vdd} 10.158n {vdd} 10.16n {vdd} 10.162n {vdd} 10.164n {vdd} 10.166n {vdd} 10.168n {vdd} 10.17n {vdd} 10.172n {vdd} 10.174n {vdd} 10.176n {vdd} 10.178n {vdd} 10.18n {vdd} 10.182n {vdd} 10.184n {vdd} 10.186n {vdd} 10.188n {vdd} 10.19n {vdd} 10.192n {vdd} 10.194n {vdd} 10.196n {vdd} 10.198n {vdd} 10.2n {vdd} 10.202n {vdd} 10.204n {vdd} 10.206n {vdd} 10.208n {vdd} 10.21n {vdd} 10.212n {vdd} 10.214n {vdd} 10.216n {vdd} 10.218n {vdd} 11n {vdd} 11.02n 0 11.022n 0 11.024n 0 11.026n 0 11.028n 0 11.03n 0 11.032n 0 11.034n 0 11.036n 0 11.038n 0 11.04n 0 11.042n 0 11.044n 0 11.046n 0 11.048n 0 11.05n 0 11.052n 0 11.054n 0 11.056n 0 11.058n 0 11.06n 0 11.062n 0 11.064n 0 11.066n 0 11.068n 0 11.07n 0 11.072n 0 11.074n 0 11.076n 0 11.078n 0 11.08n 0 11.082n 0 11.084n 0 11.086n 0 11.088n 0 11.09n 0 11.092n 0 11.094n 0 11.096n 0 11.098n 0 11.1n 0 11.102n 0 11.104n 0 11.106n 0 11.108n 0 11.11n 0 11.112n 0 11.114n 0 11.116n 0 11.118n 0 11.12n 0 11.122n 0 11.124n 0 11.126n 0 11.128n 0 11.13n 0 11.132n 0 11.134n 0 11.136n 0 11.138n 0 11.14n 0 11.142n 0 11.144n 0 11.146n 0 11.148n 0 11.15n 0 11.152n 0 11.154n 0 11.156n 0 11.158n 0 11.16n 0 11.162n 0 11.164n 0 11.166n 0 11.168n 0 11.17n 0 11.172n 0 11.174n 0 11.176n 0 11.178n 0 11.18n 0 11.182n 0 11.184n 0 11.186n 0 11.188n 0 11.19n 0 11.192n 0 11.194n 0 11.196n 0 11.198n 0 11.2n 0 11.202n 0 11.204n 0 11.206n 0 11.208n 0 11.21n 0 11.212n 0 11.214n 0 11.216n 0 11.218n 0 20n 0 20.02n {vdd} 20.022n {vdd} 20.024n {vdd} 20.026n {vdd} 20.028n {vdd} 20.03n {vdd} 20.032n {vdd} 20.034n {vdd} 20.036n {vdd} 20.038n {vdd} 20.04n {vdd} 20.042n {vdd} 20.044n {vdd} 20.046n {vdd} 20.048n {vdd} 20.05n {vdd} 20.052n {vdd} 20.054n {vdd} 20.056n {vdd} 20.058n {vdd} 20.06n {vdd} 20.062n {vdd} 20.064n {vdd} 20.066n {vdd} 20.068n {vdd} 20.07n {vdd} 20.072n {vdd} 20.074n {vdd} 20.076n {vdd} 20.078n {vdd} 20.08n {vdd} 20.082n {vdd} 20.084n {vdd} 20.086n {vdd} 20.088n {vdd} 20.09n {vdd} 20.092n {vdd} 20.094n {vdd} 20.096n {vdd} 20.098n {vdd} 20.1n {vdd} 20.102n {vdd} 20.104n {vdd} 20.106n {vdd} 20.108n {vdd} 20.11n {vdd} 20.112n {vdd} 20.114n {vdd} 20.116n {vdd} 20.118n {vdd} 20.12n {vdd} 20.122n {vdd} 20.124n {vdd} 20.126n {vdd} 20.128n {vdd} 20.13n {vdd} 20.132n {vdd} 20.134n {vdd} 20.136n {vdd} 20.138n {vdd} 20.14n {vdd} 20.142n {vdd} 20.144n {vdd} 20.146n {vdd} 20.148n {vdd} 20.15n {vdd} 20.152n {vdd} 20.154n {vdd} 20.156n {vdd} 20.158n {vdd} 20.16n {vdd} 20.162n {vdd} 20.164n {vdd} 20.166n {vdd} 20.168n {vdd} 20.17n {vdd} 20.172n {vdd} 20.174n {vdd} 20.176n {vdd} 20.178n {vdd} 20.18n {vdd} 20.182n {vdd} 20.184n {vdd} 20.186n {vdd} 20.188n {vdd} 20.19n {vdd} 20.192n {vdd} 20.194n {vdd} 20.196n {vdd} 20.198n {vdd} 20.2n {vdd} 20.202n {vdd} 20.204n {vdd} 20.206n {vdd} 20.208n {vdd} 20.21n {vdd} 20.212n {vdd} 20.214n {vdd} 20.216n {vdd} 20.218n {vdd} 21n {vdd} 21.02n 0 21.022n 0 21.024n 0 21.026n 0 21.028n 0 21.03n 0 21.032n 0 21.034n 0 21.036n 0 21.038n 0 21.04n 0 21.042n 0 21.044n 0 21.046n 0 21.048n 0 21.05n 0 21.052n 0 21.054n 0 21.056n 0 21.058n 0 21.06n 0 21.062n 0 21.064n 0 21.066n 0 21.068n 0 21.07n 0 21.072n 0 21.074n 0 21.076n 0 21.078n 0 21.08n 0 21.082n 0 21.084n 0 21.086n 0 21.088n 0 21.09n 0 21.092n 0 21.094n 0 21.096n 0 21.098n 0 21.1n 0 21.102n 0 21.104n 0 21.106n 0 21.108n 0 21.11n 0 21.112n 0 21.114n 0 21.116n 0 21.118n 0 21.12n 0 21.122n 0 21.124n 0 21.126n 0 21.128n 0 21.13n 0 21.132n 0 21.134n 0 21.136n 0 21.138n 0 21.14n 0 21.142n 0 21.144n 0 21.146n 0 21.148n 0 21.15n 0 21.152n 0 21.154n 0 21.156n 0 21.158n 0 21.16n 0 21.162n 0 21.164n 0 21.166n 0 21.168n 0 21.17n 0 21.172n 0 21.174n 0 21.176n 0 21.178n 0 21.18n 0 21.182n 0 21.184n 0 21.186n 0 21.188n 0 21.19n 0 21.192n 0 21.194n 0 21.196n 0 21.198n 0 21.2n 0 21.202n 0 21.204n 0 21.206n 0 21.208n 0 21.21n 0 21.212n 0 21.214n 0 21.216n 0 21.218n 0 30n 0 30.02n {vdd} 30.022n {vdd} 30.024n {vdd} 30.026n {vdd} 30.028n {vdd} 30.03n {vdd} 30.032n {vdd} 30.034n {vdd} 30.036n {vdd} 30.038n {vdd} 30.04n {vdd} 30.042n {vdd} 30.044n {vdd} 30.046n {vdd} 30.048n {vdd} 30.05n {vdd} 30.052n {vdd} 30.054n {vdd} 30.056n {vdd} 30.058n {vdd} 30.06n {vdd} 30.062n {vdd} 30.064n {vdd} 30.066n {vdd} 30.068n {vdd} 30.07n {vdd} 30.072n {vdd} 30.074n {vdd} 30.076n {vdd} 30.078n {vdd} 30.08n {vdd} 30.082n {vdd} 30.084n {vdd} 30.086n {vdd} 30.088n {vdd} 30.09n {vdd} 30.092n {vdd} 30.094n {vdd} 30.096n {vdd} 30.098n {vdd} 30.1n {vdd} 30.102n {vdd} 30.104n {vdd} 30.106n {vdd} 30.108n {vdd} 30.11n {vdd} 30.112n {vdd} 30.114n {vdd} 30.116n {vdd} 30.118n {vdd} 30.12n {vdd} 30.122n {vdd} 30.124n {vdd} 30.126n {vdd} 30.128n {vdd} 30.13n {vdd} 30.132n {vdd} 30.134n {vdd} 30.136n {vdd} 30.138n {vdd} 30.14n {vdd} 30.142n {vdd} 30.144n {vdd} 30.146n {vdd} 30.148n {vdd} 30.15n {vdd} 30.152n {vdd} 30.154n {vdd} 30.156n {vdd} 30.158n {vdd} 30.16n {vdd} 30.162n {vdd} 30.164n {vdd} 30.166n {vdd} 30.168n {vdd} 30.17n {vdd} 30.172n {vdd} 30.174n {vdd} 30.176n {vdd} 30.178n {vdd} 30.18n {vdd} 30.182n {vdd} 30.184n {vdd} 30.186n {vdd} 30.188n {vdd} 30.19n {vdd} 30.192n {vdd} 30.194n {vdd} 30.196n {vdd} 30.198n {vdd} 30.2n {vdd} 30.202n {vdd} 30.204n {vdd} 30.206n {vdd} 30.208n {vdd} 30.21n {vdd} 30.212n {vdd} 30.214n {vdd} 30.216n {vdd} 30.218n {vdd} 31n {vdd} 31.02n 0 31.022n 0 31.024n 0 31.026n 0 31.028n 0 31.03n 0 31.032n 0 31.034n 0 31.036n 0 31.038n 0 31.04n 0 31.042n 0 31.044n 0 31.046n 0 31.048n 0 31.05n 0 31.052n 0 31.054n 0 31.056n 0 31.058n 0 31.06n 0 31.062n 0 31.064n 0 31.066n 0 31.068n 0 31.07n 0 31.072n 0 31.074n 0 31.076n 0 31.078n 0 31.08n 0 31.082n 0 31.084n 0 31.086n 0 31.088n 0 31.09n 0 31.092n 0 31.094n 0 31.096n 0 31.098n 0 31.1n 0 31.102n 0 31.104n 0 31.106n 0 31.108n 0 31.11n 0 31.112n 0 31.114n 0 31.116n 0 31.118n 0 31.12n 0 31.122n 0 31.124n 0 31.126n 0 31.128n 0 31.13n 0 31.132n 0 31.134n 0 31.136n 0 31.138n 0 31.14n 0 31.142n 0 31.144n 0 31.146n 0 31.148n 0 31.15n 0 31.152n 0 31.154n 0 31.156n 0 31.158n 0 31.16n 0 31.162n 0 31.164n 0 31.166n 0 31.168n 0 31.17n 0 31.172n 0 31.174n 0 31.176n 0 31.178n 0 31.18n 0 31.182n 0 31.184n 0 31.186n 0 31.188n 0 31.19n 0 31.192n 0 31.194n 0 31.196n 0 31.198n 0 31.2n 0 31.202n 0 31.204n 0 31.206n 0 31.208n 0 31.21n 0 31.212n 0 31.214n 0 31.216n 0 31.218n 0 40n 0 40.02n {vdd} 40.022n {vdd} 40.024n {vdd} 40.026n {vdd} 40.028n {vdd} 40.03n {vdd} 40.032n {vdd} 40.034n {vdd} 40.036n {vdd} 40.038n {vdd} 40.04n {vdd} 40.042n {vdd} 40.044n {vdd} 40.046n {vdd} 40.048n {vdd} 40.05n {vdd} 40.052n {vdd} 40.054n {vdd} 40.056n {vdd} 40.058n {vdd} 40.06n {vdd} 40.062n {vdd} 40.064n {vdd} 40.066n {vdd} 40.068n {vdd} 40.07n {vdd} 40.072n {vdd} 40.074n {vdd} 40.076n {vdd} 40.078n {vdd} 40.08n {vdd} 40.082n {vdd} 40.084n {vdd} 40.086n {vdd} 40.088n {vdd} 40.09n {vdd} 40.092n {vdd} 40.094n {vdd} 40.096n {vdd} 40.098n {vdd} 40.1n {vdd} 40.102n {vdd} 40.104n {vdd} 40.106n {vdd} 40.108n {vdd} 40.11n {vdd} 40.112n {vdd} 40.114n {vdd} 40.116n {vdd} 40.118n {vdd} 40.12n {vdd} 40.122n {vdd} 40.124n {vdd} 40.126n {vdd} 40.128n {vdd} 40.13n {vdd} 40.132n {vdd} 40.134n {vdd} 40.136n {vdd} 40.138n {vdd} 40.14n {vdd} 40.142n {vdd} 40.144n {vdd} 40.146n {vdd} 40.148n {vdd} 40.15n {vdd} 40.152n {vdd} 40.154n {vdd} 40.156n {vdd} 40.158n {vdd} 40.16n {vdd} 40.162n {vdd} 40.164n {vdd} 40.166n {vdd} 40.168n {vdd} 40.17n {vdd} 40.172n {vdd} 40.174n {vdd} 40.176n {vdd} 40.178n {vdd} 40.18n {vdd} 40.182n {vdd} 40.184n {vdd} 40.186n {vdd} 40.188n {vdd} 40.19n {vdd} 40.192n {vdd} 40.194n {vdd} 40.196n {vdd} 40.198n {vdd} 40.2n {vdd} 40.202n {vdd} 40.204n {vdd} 40.206n {vdd} 40.208n {vdd} 40.21n {vdd} 40.212n {vdd} 40.214n {vdd} 40.216n {vdd} 40.218n {vdd} 41n {vdd} 41.02n 0 41.022n 0 41.024n 0 41.026n 0 41.028n 0 41.03n 0 41.032n 0 41.034n 0 41.036n 0 41.038n 0 41.04n 0 41.042n 0 41.044n 0 41.046n 0 41.048n 0 41.05n 0 41.052n 0 41.054n 0 41.056n 0 41.058n 0 41.06n 0 41.062n 0 41.064n 0 41.066n 0 41.068n 0 41.07n 0 41.072n 0 41.074n 0 41.076n 0 41.078n 0 41.08n 0 41.082n 0 41.084n 0 41.086n 0 41.088n 0 41.09n 0 41.092n 0 41.094n 0 41.096n 0 41.098n 0 41.1n 0 41.102n 0 41.104n 0 41.106n 0 41.108n 0 41.11n 0 41.112n 0 41.114n 0 41.116n 0 41.118n 0 41.12n 0 41.122n 0 41.124n 0 41.126n 0 41.128n 0 41.13n 0 41.132n 0 41.134n 0 41.136n 0 41.138n 0 41.14n 0 41.142n 0 41.144n 0 41.146n 0 41.148n 0 41.15n 0 41.152n 0 41.154n 0 41.156n 0 41.158n 0 41.16n 0 41.162n 0 41.164n 0 41.166n 0 41.168n 0 41.17n 0 41.172n 0 41.174n 0 41.176n 0 41.178n 0 41.18n 0 41.182n 0 41.184n 0 41.186n 0 41.188n 0 41.19n 0 41.192n 0 41.194n 0 41.196n 0 41.198n 0 41.2n 0 41.202n 0 41.204n 0 41.206n 0 41.208n 0 41.21n 0 41.212n 0 41.214n 0 41.216n 0 41.218n 0 50n 0 50.02n {vdd} 50.022n {vdd} 50.024n {vdd} 50.026n {vdd} 50.028n {vdd} 50.03n {vdd} 50.032n {vdd} 50.034n {vdd} 50.036n {vdd} 50.038n {vdd} 50.04n {vdd} 50.042n {vdd} 50.044n {vdd} 50.046n {vdd} 50.048n {vdd} 50.05n {vdd} 50.052n {vdd} 50.054n {vdd} 50.056n {vdd} 50.058n {vdd} 50.06n {vdd} 50.062n {vdd} 50.064n {vdd} 50.066n {vdd} 50.068n {vdd} 50.07n {vdd} 50.072n {vdd} 50.074n {vdd} 50.076n {vdd} 50.078n {vdd} 50.08n {vdd} 50.082n {vdd} 50.084n {vdd} 50.086n {vdd} 50.088n {vdd} 50.09n {vdd} 50.092n {vdd} 50.094n {vdd} 50.096n {vdd} 50.098n {vdd} 50.1n {vdd} 50.102n {vdd} 50.104n {vdd} 50.106n {vdd} 50.108n {vdd} 50.11n {vdd} 50.112n {vdd} 50.114n {vdd} 50.116n {vdd} 50.118n {vdd} 50.12n {vdd} 50.122n {vdd} 50.124n {vdd} 50.126n {vdd} 50.128n {vdd} 50.13n {vdd} 50.132n {vdd} 50.134n {vdd} 50.136n {vdd} 50.138n {vdd} 50.14n {vdd} 50.142n {vdd} 50.144n {vdd} 50.146n {vdd} 50.148n {vdd} 50.15n {vdd} 50.152n {vdd} 50.154n {vdd} 50.156n {vdd} 50.158n {vdd} 50.16n {vdd} 50.162n {vdd} 50.164n {vdd} 50.166n {vdd} 50.168n {vdd} 50.17n {vdd} 50.172n {vdd} 50.174n {vdd} 50.176n {vdd} 50.178n {vdd} 50.18n {vdd} 50.182n {vdd} 50.184n {vdd} 50.186n {vdd} 50.188n {vdd} 50.19n {vdd} 50.192n {vdd} 50.194n {vdd} 50.196n {vdd} 50.198n {vdd} 50.2n {vdd} 50.202n {vdd} 50.204n {vdd} 50.206n {vdd} 50.208n {vdd} 50.21n {vdd} 50.212n {vdd} 50.214n {vdd} 50.216n {vdd} 50.218n {vdd} 51n {vdd} 51.02n 0 51.022n 0 51.024n 0 51.026n 0 51.028n 0 51.03n 0 51.032n 0 51.034n 0 51.036n 0 51.038n 0 51.04n 0 51.042n 0 51.044n 0 51.046n 0 51.048n 0 51.05n 0 51.052n 0 51.054n 0 51.056n 0 51.058n 0 51.06n 0 51.062n 0 51.064n 0 51.066n 0 51.068n 0 51.07n 0 51.072n 0 51.074n 0 51.076n 0 51.078n 0 51.08n 0 51.082n 0 51.084n 0 51.086n 0 51.088n 0 51.09n 0 51.092n 0 51.094n 0 51.096n 0 51.098n 0 51.1n 0 51.102n 0 51.104n 0 51.106n 0 51.108n 0 51.11n 0 51.112n 0 51.114n 0 51.116n 0 51.118n 0 51.12n 0 51.122n 0 51.124n 0 51.126n 0 51.128n 0 51.13n 0 51.132n 0 51.134n 0 51.136n 0 51.138n 0 51.14n 0 51.142n 0 51.144n 0 51.146n 0 51.148n 0 51.15n 0 51.152n 0 51.154n 0 51.156n 0 51.158n 0 51.16n 0 51.162n 0 51.164n 0 51.166n 0 51.168n 0 51.17n 0 51.172n 0 51.174n 0 51.176n 0 51.178n 0 51.18n 0 51.182n 0 51.184n 0 51.186n 0 51.188n 0 51.19n 0 51.192n 0 51.194n 0 51.196n 0 51.198n 0 51.2n 0 51.202n 0 51.204n 0 51.206n 0 51.208n 0 51.21n 0 51.212n 0 51.214n 0 51.216n 0 51.218n 0 60n 0 60.02n {vdd} 60.022n {vdd} 60.024n {vdd} 60.026n {vdd} 60.028n {vdd} 60.03n {vdd} 60.032n {vdd} 60.034n {vdd} 60.036n {vdd} 60.038n {vdd} 60.04n {vdd} 60.042n {vdd} 60.044n {vdd} 60.046n {vdd} 60.048n {vdd} 60.05n {vdd} 60.052n {vdd} 60.054n {vdd} 60.056n {vdd} 60.058n {vdd} 60.06n {vdd} 60.062n {vdd} 60.064n {vdd} 60.066n {vdd} 60.068n {vdd} 60.07n {vdd} 60.072n {vdd} 60.074n {vdd} 60.076n {vdd} 60.078n {vdd} 60.08n {vdd} 60.082n {vdd} 60.084n {vdd} 60.086n {vdd} 60.088n {vdd} 60.09n {vdd} 60.092n {vdd} 60.094n {vdd} 60.096n {vdd} 60.098n {vdd} 60.1n {vdd} 60.102n {vdd} 60.104n {vdd} 60.106n {vdd} 60.108n {vdd} 60.11n {vdd} 60.112n {vdd} 60.114n {vdd} 60.116n {vdd} 60.118n {vdd} 60.12n {vdd} 60.122n {vdd} 60.124n {vdd} 60.126n {vdd} 60.128n {vdd} 60.13n {vdd} 60.132n {vdd} 60.134n {vdd} 60.136n {vdd} 60.138n {vdd} 60.14n {vdd} 60.142n {vdd} 60.144n {vdd} 60.146n {vdd} 60.148n {vdd} 60.15n {vdd} 60.152n {vdd} 60.154n {vdd} 60.156n {vdd} 60.158n {vdd} 60.16n {vdd} 60.162n {vdd} 60.164n {vdd} 60.166n {vdd} 60.168n {vdd} 60.17n {vdd} 60.172n {vdd} 60.174n {vdd} 60.176n {vdd} 60.178n {vdd} 60.18n {vdd} 60.182n {vdd} 60.184n {vdd} 60.186n {vdd} 60.188n {vdd} 60.19n {vdd} 60.192n {vdd} 60.194n {vdd} 60.196n {vdd} 60.198n {vdd} 60.2n {vdd} 60.202n {vdd} 60.204n {vdd} 60.206n {vdd} 60.208n {vdd} 60.21n {vdd} 60.212n {vdd} 60.214n {vdd} 60.216n {vdd} 60.218n {vdd} 61n {vdd} 61.02n 0 61.022n 0 61.024n 0 61.026n 0 61.028n 0 61.03n 0 61.032n 0 61.034n 0 61.036n 0 61.038n 0 61.04n 0 61.042n 0 61.044n 0 61.046n 0 61.048n 0 61.05n 0 61.052n 0 61.054n 0 61.056n 0 61.058n 0 61.06n 0 61.062n 0 61.064n 0 61.066n 0 61.068n 0 61.07n 0 61.072n 0 61.074n 0 61.076n 0 61.078n 0 61.08n 0 61.082n 0 61.084n 0 61.086n 0 61.088n 0 61.09n 0 61.092n 0 61.094n 0 61.096n 0 61.098n 0 61.1n 0 61.102n 0 61.104n 0 61.106n 0 61.108n 0 61.11n 0 61.112n 0 61.114n 0 61.116n 0 61.118n 0 61.12n 0 61.122n 0 61.124n 0 61.126n 0 61.128n 0 61.13n 0 61.132n 0 61.134n 0 61.136n 0 61.138n 0 61.14n 0 61.142n 0 61.144n 0 61.146n 0 61.148n 0 61.15n 0 61.152n 0 61.154n 0 61.156n 0 61.158n 0 61.16n 0 61.162n 0 61.164n 0 61.166n 0 61.168n 0 61.17n 0 61.172n 0 61.174n 0 61.176n 0 61.178n 0 61.18n 0 61.182n 0 61.184n 0 61.186n 0 61.188n 0 61.19n 0 61.192n 0 61.194n 0 61.196n 0 61.198n 0 61.2n 0 61.202n 0 61.204n 0 61.206n 0 61.208n 0 61.21n 0 61.212n 0 61.214n 0 61.216n 0 61.218n 0 70n 0 70.02n {vdd} 70.022n {vdd} 70.024n {vdd} 70.026n {vdd} 70.028n {vdd} 70.03n {vdd} 70.032n {vdd} 70.034n {vdd} 70.036n {vdd} 70.038n {vdd} 70.04n {vdd} 70.042n {vdd} 70.044n {vdd} 70.046n {vdd} 70.048n {vdd} 70.05n {vdd} 70.052n {vdd} 70.054n {vdd} 70.056n {vdd} 70.058n {vdd} 70.06n {vdd} 70.062n {vdd} 70.064n {vdd} 70.066n {vdd} 70.068n {vdd} 70.07n {vdd} 70.072n {vdd} 70.074n {vdd} 70.076n {vdd} 70.078n {vdd} 70.08n {vdd} 70.082n {vdd} 70.084n {vdd} 70.086n {vdd} 70.088n {vdd} 70.09n {vdd} 70.092n {vdd} 70.094n {vdd} 70.096n {vdd} 70.098n {vdd} 70.1n {vdd} 70.102n {vdd} 70.104n {vdd} 70.106n {vdd} 70.108n {vdd} 70.11n {vdd} 70.112n {vdd} 70.114n {vdd} 70.116n {vdd} 70.118n {vdd} 70.12n {vdd} 70.122n {vdd} 70.124n {vdd} 70.126n {vdd} 70.128n {vdd} 70.13n {vdd} 70.132n {vdd} 70.134n {vdd} 70.136n {vdd} 70.138n {vdd} 70.14n {vdd} 70.142n {vdd} 70.144n {vdd} 70.146n {vdd} 70.148n {vdd} 70.15n {vdd} 70.152n {vdd} 70.154n {vdd} 70.156n {vdd} 70.158n {vdd} 70.16n {vdd} 70.162n {vdd} 70.164n {vdd} 70.166n {vdd} 70.168n {vdd} 70.17n {vdd} 70.172n {vdd} 70.174n {vdd} 70.176n {vdd} 70.178n {vdd} 70.18n {vdd} 70.182n {vdd} 70.184n {vdd} 70.186n {vdd} 70.188n {vdd} 70.19n {vdd} 70.192n {vdd} 70.194n {vdd} 70.196n {vdd} 70.198n {vdd} 70.2n {vdd} 70.202n {vdd} 70.204n {vdd} 70.206n {vdd} 70.208n {vdd} 70.21n {vdd} 70.212n {vdd} 70.214n {vdd} 70.216n {vdd} 70.218n {vdd} 71n {vdd} 71.02n 0 71.022n 0 71.024n 0 71.026n 0 71.028n 0 71.03n 0 71.032n 0 71.034n 0 71.036n 0 71.038n 0 71.04n 0 71.042n 0 71.044n 0 71.046n 0 71.048n 0 71.05n 0 71.052n 0 71.054n 0 71.056n 0 71.058n 0 71.06n 0 71.062n 0 71.064n 0 71.066n 0 71.068n 0 71.07n 0 71.072n 0 71.074n 0 71.076n 0 71.078n 0 71.08n 0 71.082n 0 71.084n 0 71.086n 0 71.088n 0 71.09n 0 71.092n 0 71.094n 0 71.096n 0 71.098n 0 71.1n 0 71.102n 0 71.104n 0 71.106n 0 71.108n 0 71.11n 0 71.112n 0 71.114n 0 71.116n 0 71.118n 0 71.12n 0 71.122n 0 71.124n 0 71.126n 0 71.128n 0 71.13n 0 71.132n 0 71.134n 0 71.136n 0 71.138n 0 71.14n 0 71.142n 0 71.144n 0 71.146n 0 71.148n 0 71.15n 0 71.152n 0 71.154n 0 71.156n 0 71.158n 0 71.16n 0 71.162n 0 71.164n 0 71.166n 0 71.168n 0 71.17n 0 71.172n 0 71.174n 0 71.176n 0 71.178n 0 71.18n 0 71.182n 0 71.184n 0 71.186n 0 71.188n 0 71.19n 0 71.192n 0 71.194n 0 71.196n 0 71.198n 0 71.2n 0 71.202n 0 71.204n 0 71.206n 0 71.208n 0 71.21n 0 71.212n 0 71.214n 0 71.216n 0 71.218n 0 80n 0 80.02n {vdd} 80.022n {vdd} 80.024n {vdd} 80.026n {vdd} 80.028n {vdd} 80.03n {vdd} 80.032n {vdd} 80.034n {vdd} 80.036n {vdd} 80.038n {vdd} 80.04n {vdd} 80.042n {vdd} 80.044n {vdd} 80.046n {vdd} 80.048n {vdd} 80.05n {vdd} 80.052n {vdd} 80.054n {vdd} 80.056n {vdd} 80.058n {vdd} 80.06n {vdd} 80.062n {vdd} 80.064n {vdd} 80.066n {vdd} 80.068n {vdd} 80.07n {vdd} 80.072n {vdd} 80.074n {vdd} 80.076n {vdd} 80.078n {vdd} 80.08n {vdd} 80.082n {vdd} 80.084n {vdd} 80.086n {vdd} 80.088n {vdd} 80.09n {vdd} 80.092n {vdd} 80.094n {vdd} 80.096n {vdd} 80.098n {vdd} 80.1n {vdd} 80.102n {vdd} 80.104n {vdd} 80.106n {vdd} 80.108n {vdd} 80.11n {vdd} 80.112n {vdd} 80.114n {vdd} 80.116n {vdd} 80.118n {vdd} 80.12n {vdd} 80.122n {vdd} 80.124n {vdd} 80.126n {vdd} 80.128n {vdd} 80.13n {vdd} 80.132n {vdd} 80.134n {vdd} 80.136n {vdd} 80.138n {vdd} 80.14n {vdd} 80.142n {vdd} 80.144n {vdd} 80.146n {vdd} 80.148n {vdd} 80.15n {vdd} 80.152n {vdd} 80.154n {vdd} 80.156n {vdd} 80.158n {vdd} 80.16n {vdd} 80.162n {vdd} 80.164n {vdd} 80.166n {vdd} 80.168n {vdd} 80.17n {vdd} 80.172n {vdd} 80.174n {vdd} 80.176n {vdd} 80.178n {vdd} 80.18n {vdd} 80.182n {vdd} 80.184n {vdd} 80.186n {vdd} 80.188n {vdd} 80.19n {vdd} 80.192n {vdd} 80.194n {vdd} 80.196n {vdd} 80.198n {vdd} 80.2n {vdd} 80.202n {vdd} 80.204n {vdd} 80.206n {vdd} 80.208n {vdd} 80.21n {vdd} 80.212n {vdd} 80.214n {vdd} 80.216n {vdd} 80.218n {vdd} 81n {vdd} 81.02n 0 81.022n 0 81.024n 0 81.026n 0 81.028n 0 81.03n 0 81.032n 0 81.034n 0 81.036n 0 81.038n 0 81.04n 0 81.042n 0 81.044n 0 81.046n 0 81.048n 0 81.05n 0 81.052n 0 81.054n 0 81.056n 0 81.058n 0 81.06n 0 81.062n 0 81.064n 0 81.066n 0 81.068n 0 81.07n 0 81.072n 0 81.074n 0 81.076n 0 81.078n 0 81.08n 0 81.082n 0 81.084n 0 81.086n 0 81.088n 0 81.09n 0 81.092n 0 81.094n 0 81.096n 0 81.098n 0 81.1n 0 81.102n 0 81.104n 0 81.106n 0 81.108n 0 81.11n 0 81.112n 0 81.114n 0 81.116n 0 81.118n 0 81.12n 0 81.122n 0 81.124n 0 81.126n 0 81.128n 0 81.13n 0 81.132n 0 81.134n 0 81.136n 0 81.138n 0 81.14n 0 81.142n 0 81.144n 0 81.146n 0 81.148n 0 81.15n 0 81.152n 0 81.154n 0 81.156n 0 81.158n 0 81.16n 0 81.162n 0 81.164n 0 81.166n 0 81.168n 0 81.17n 0 81.172n 0 81.174n 0 81.176n 0 81.178n 0 81.18n 0 81.182n 0 81.184n 0 81.186n 0 81.188n 0 81.19n 0 81.192n 0 81.194n 0 81.196n 0 81.198n 0 81.2n 0 81.202n 0 81.204n 0 81.206n 0 81.208n 0 81.21n 0 81.212n 0 81.214n 0 81.216n 0 81.218n 0 90n 0 90.02n {vdd} 90.022n {vdd} 90.024n {vdd} 90.026n {vdd} 90.028n {vdd} 90.03n {vdd} 90.032n {vdd} 90.034n {vdd} 90.036n {vdd} 90.038n {vdd} 90.04n {vdd} 90.042n {vdd} 90.044n {vdd} 90.046n {vdd} 90.048n {vdd} 90.05n {vdd} 90.052n {vdd} 90.054n {vdd} 90.056n {vdd} 90.058n {vdd} 90.06n {vdd} 90.062n {vdd} 90.064n {vdd} 90.066n {vdd} 90.068n {vdd} 90.07n {vdd} 90.072n {vdd} 90.074n {vdd} 90.076n {vdd} 90.078n {vdd} 90.08n {vdd} 90.082n {vdd} 90.084n {vdd} 90.086n {vdd} 90.088n {vdd} 90.09n {vdd} 90.092n {vdd} 90.094n {vdd} 90.096n {vdd} 90.098n {vdd} 90.1n {vdd} 90.102n {vdd} 90.104n {vdd} 90.106n {vdd} 90.108n {vdd} 90.11n {vdd} 90.112n {vdd} 90.114n {vdd} 90.116n {vdd} 90.118n {vdd} 90.12n {vdd} 90.122n {vdd} 90.124n {vdd} 90.126n {vdd} 90.128n {vdd} 90.13n {vdd} 90.132n {vdd} 90.134n {vdd} 90.136n {vdd} 90.138n {vdd} 90.14n {vdd} 90.142n {vdd} 90.144n {vdd} 90.146n {vdd} 90.148n {vdd} 90.15n {vdd} 90.152n {vdd} 90.154n {vdd} 90.156n {vdd} 90.158n {vdd} 90.16n {vdd} 90.162n {vdd} 90.164n {vdd} 90.166n {vdd} 90.168n {vdd} 90.17n {vdd} 90.172n {vdd} 90.174n {vdd} 90.176n {vdd} 90.178n {vdd} 90.18n {vdd} 90.182n {vdd} 90.184n {vdd} 90.186n {vdd} 90.188n {vdd} 90.19n {vdd} 90.192n {vdd} 90.194n {vdd} 90.196n {vdd} 90.198n {vdd} 90.2n {vdd} 90.202n {vdd} 90.204n {vdd} 90.206n {vdd} 90.208n {vdd} 90.21n {vdd} 90.212n {vdd} 90.214n {vdd} 90.216n {vdd} 90.218n {vdd} 91n {vdd} 91.02n 0 91.022n 0 91.024n 0 91.026n 0 91.028n 0 91.03n 0 91.032n 0 91.034n 0 91.036n 0 91.038n 0 91.04n 0 91.042n 0 91.044n 0 91.046n 0 91.048n 0 91.05n 0 91.052n 0 91.054n 0 91.056n 0 91.058n 0 91.06n 0 91.062n 0 91.064n 0 91.066n 0 91.068n 0 91.07n 0 91.072n 0 91.074n 0 91.076n 0 91.078n 0 91.08n 0 91.082n 0 91.084n 0 91.086n 0 91.088n 0 91.09n 0 91.092n 0 91.094n 0 91.096n 0 91.098n 0 91.1n 0 91.102n 0 91.104n 0 91.106n 0 91.108n 0 91.11n 0 91.112n 0 91.114n 0 91.116n 0 91.118n 0 91.12n 0 91.122n 0 91.124n 0 91.126n 0 91.128n 0 91.13n 0 91.132n 0 91.134n 0 91.136n 0 91.138n 0 91.14n 0 91.142n 0 91.144n 0 91.146n 0 91.148n 0 91.15n 0 91.152n 0 91.154n 0 91.156n 0 91.158n 0 91.16n 0 91.162n 0 91.164n 0 91.166n 0 91.168n 0 91.17n 0 91.172n 0 91.174n 0 91.176n 0 91.178n 0 91.18n 0 91.182n 0 91.184n 0 91.186n 0 91.188n 0 91.19n 0 91.192n 0 91.194n 0 91.196n 0 91.198n 0 91.2n 0 91.202n 0 91.204n 0 91.206n 0 91.208n 0 91.21n 0 91.212n 0 91.214n 0 91.216n 0 91.218n 0 100n 0 100.02n {vdd} 100.02n {vdd} 100.02n {vdd} 100.03n {vdd} 100.03n {vdd} 100.03n {vdd} 100.03n {vdd} 100.03n {vdd} 100.04n {vdd} 100.04n {vdd} 100.04n {vdd} 100.04n {vdd} 100.04n {vdd} 100.05n {vdd} 100.05n {vdd} 100.05n {vdd} 100.05n {vdd} 100.05n {vdd} 100.06n {vdd} 100.06n {vdd} 100.06n {vdd} 100.06n {vdd} 100.06n {vdd} 100.07n {vdd} 100.07n {vdd} 100.07n {vdd} 100.07n {vdd} 100.07n {vdd} 100.08n {vdd} 100.08n {vdd} 100.08n {vdd} 100.08n {vdd} 100.08n {vdd} 100.09n {vdd} 100.09n {vdd} 100.09n {vdd} 100.09n {vdd} 100.09n {vdd} 100.1n {vdd} 100.1n {vdd} 100.1n {vdd} 100.1n {vdd} 100.1n {vdd} 100.11n {vdd} 100.11n {vdd} 100.11n {vdd} 100.11n {vdd} 100.11n {vdd} 100.12n {vdd} 100.12n {vdd} 100.12n {vdd} 100.12n {vdd} 100.12n {vdd} 100.13n {vdd} 100.13n {vdd} 100.13n {vdd} 100.13n {vdd} 100.13n {vdd} 100.14n {vdd} 100.14n {vdd} 100.14n {vdd} 100.14n {vdd} 100.14n {vdd} 100.15n {vdd} 100.15n {vdd} 100.15n {vdd} 100.15n {vdd} 100.15n {vdd} 100.16n {vdd} 100.16n {vdd} 100.16n {vdd} 100.16n {vdd} 100.16n {vdd} 100.17n {vdd} 100.17n {vdd} 100.17n {vdd} 100.17n {vdd} 100.17n {vdd} 100.18n {vdd} 100.18n {vdd} 100.18n {vdd} 100.18n {vdd} 100.18n {vdd} 100.19n {vdd} 100.19n {vdd} 100.19n {vdd} 100.19n {vdd} 100.19n {vdd} 100.2n {vdd} 100.2n {vdd} 100.2n {vdd} 100.2n {vdd} 100.2n {vdd} 100.21n {vdd} 100.21n {vdd} 100.21n {vdd} 100.21n {vdd} 100.21n {vdd} 100.22n {vdd} 100.22n {vdd} 101n {vdd} 101.02n 0 101.02n 0 101.02n 0 101.03n 0 101.03n 0 101.03n 0 101.03n 0 101.03n 0 101.04n 0 101.04n 0 101.04n 0 101.04n 0 101.04n 0 101.05n 0 101.05n 0 101.05n 0 101.05n 0 101.05n 0 101.06n 0 101.06n 0 101.06n 0 101.06n 0 101.06n 0 101.07n 0 101.07n 0 101.07n 0 101.07n 0 101.07n 0 101.08n 0 101.08n 0 101.08n 0 101.08n 0 101.08n 0 101.09n 0 101.09n 0 101.09n 0 101.09n 0 101.09n 0 101.1n 0 101.1n 0 101.1n 0 101.1n 0 101.1n 0 101.11n 0 101.11n 0 101.11n 0 101.11n 0 101.11n 0 101.12n 0 101.12n 0 101.12n 0 101.12n 0 101.12n 0 101.13n 0 101.13n 0 101.13n 0 101.13n 0 101.13n 0 101.14n 0 101.14n 0 101.14n 0 101.14n 0 101.14n 0 101.15n 0 101.15n 0 101.15n 0 101.15n 0 101.15n 0 101.16n 0 101.16n 0 101.16n 0 101.16n 0 101.16n 0 101.17n 0 101.17n 0 101.17n 0 101.17n 0 101.17n 0 101.18n 0 101.18n 0 101.18n 0 101.18n 0 101.18n 0 101.19n 0 101.19n 0 101.19n 0 101.19n 0 101.19n 0 101.2n 0 101.2n 0 101.2n 0 101.2n 0 101.2n 0 101.21n 0 101.21n 0 101.21n 0 101.21n 0 101.21n 0 101.22n 0 101.22n 0)
Ndrive1p sample_b sample_src vdd vdd pmos_lvt l=20n nfin=2
Ndrive1n sample_b sample_src 0 0 nmos_lvt l=20n nfin=2
Ndrive2p sample sample_b vdd vdd pmos_lvt l=20n nfin=4
Ndrive2n sample sample_b 0 0 nmos_lvt l=20n nfin=4
csample_b sample_b 0 0.5f
csample sample 0 2f

* charge injection with no signal: vctrl bled to the level through 100 kOhm (33 us on C1), in bled to vctrl
* through 1 MOhm (3 us), so in starts at the filter level whatever the leakage of the forcing switches
* the switch opens about 30 ps after sample_src falls at 11 ns
xinject_low vdd 0 in_inject_low vctrl_inject_low c1_inject_low sample
+ tie_low tie_low tie_low tie_low tie_low tie_low tie_low loop_filter
rbleed_in_low in_inject_low vctrl_inject_low 1meg
rbleed_out_low vctrl_inject_low level_low 100k
xinject_high vdd 0 in_inject_high vctrl_inject_high c1_inject_high sample
+ tie_low tie_low tie_low tie_low tie_low tie_low tie_low loop_filter
rbleed_in_high in_inject_high vctrl_inject_high 1meg
rbleed_out_high vctrl_inject_high level_high 100k

* charge packet: 100 uA from 2 to 7 ns into in, 500 fC or 167 mV on the sampling capacitor
xpacket vdd 0 in_packet vctrl_packet c1_packet sample
+ tie_low tie_low tie_low tie_low tie_low tie_low tie_low loop_filter
rbleed_in_packet in_packet vctrl_packet 1meg
rbleed_out_packet vctrl_packet level_mid 100k
ipacket 0 in_packet pwl(0 0 2n 0 2.01n 100u 7n 100u 7.01n 0)

.options method=trap

.control
alter iron_low dc = 0
alter iron_high dc = 0
op
let leak_drop_low = v(in_ron_low)-v(xron_low.filter)
let leak_drop_high = v(in_ron_high)-v(xron_high.filter)
set leak_drop_low = "$&leak_drop_low"
set leak_drop_high = "$&leak_drop_high"
alter iron_low dc = 1u
alter iron_high dc = 1u
op
let ron_low_ohm = (v(in_ron_low)-v(xron_low.filter)-$leak_drop_low)/1u
let ron_high_ohm = (v(in_ron_high)-v(xron_high.filter)-$leak_drop_high)/1u
let force_level_v = v(vctrl_force)
let force_level_frac = v(vctrl_force)/v(vdd)
let force_r_ohm = (v(xforce_load.filter)-v(xforce.filter))/100u
let force_r_over_r1 = force_r_ohm/(4000*v(rscale))
let force_trim_in_v = v(in_force_load)
let idle_leak_na = i(vleak)*1e9
echo "ron_low_ohm = $&ron_low_ohm"
echo "ron_high_ohm = $&ron_high_ohm"
echo "force_level_v = $&force_level_v"
echo "force_level_frac = $&force_level_frac"
echo "force_r_ohm = $&force_r_ohm"
echo "force_r_over_r1 = $&force_r_over_r1"
echo "force_trim_in_v = $&force_trim_in_v"
echo "idle_leak_na = $&idle_leak_na"

tran 1p 110n 0 50p
meas tran scale find v(cscale) at=1n
meas tran low_closed find v(in_inject_low) at=11n
meas tran low_open find v(in_inject_low) at=11.4n
meas tran high_closed find v(in_inject_high) at=11n
meas tran high_open find v(in_inject_high) at=11.4n
let pedestal_low_mv = (low_open-low_closed)*1e3
let pedestal_high_mv = (high_open-high_closed)*1e3
let injection_low_fc = (low_open-low_closed)*3e-12*scale*1e15
let injection_high_fc = (high_open-high_closed)*3e-12*scale*1e15
echo "pedestal_low_mv = $&pedestal_low_mv"
echo "pedestal_high_mv = $&pedestal_high_mv"
echo "injection_low_fc = $&injection_low_fc"
echo "injection_high_fc = $&injection_high_fc"

meas tran packet_in find v(in_packet) at=9.9n
meas tran packet_vctrl_start find v(vctrl_packet) at=9.9n
meas tran in_0p8ns find v(in_packet) at=10.8n
meas tran in_closed find v(in_packet) at=11n
meas tran packet_vctrl_20 find v(vctrl_packet) at=20n
meas tran packet_vctrl_50 find v(vctrl_packet) at=50n
meas tran packet_vctrl_110 find v(vctrl_packet) at=110n
meas tran packet_vctrl_peak max v(vctrl_packet) from=10n to=110n
let packet_in_mv = (packet_in-packet_vctrl_start)*1e3
let settle_residual_pct = 100*(in_0p8ns-in_closed)/(packet_in-in_closed)
let vctrl_step_20ns_mv = (packet_vctrl_20-packet_vctrl_start)*1e3
let vctrl_step_50ns_mv = (packet_vctrl_50-packet_vctrl_start)*1e3
let vctrl_step_110ns_mv = (packet_vctrl_110-packet_vctrl_start)*1e3
let vctrl_step_peak_mv = (packet_vctrl_peak-packet_vctrl_start)*1e3
let vctrl_step_final_mv = 500e-15/(334.5e-12*scale)*1e3
echo "packet_in_mv = $&packet_in_mv"
echo "settle_residual_pct = $&settle_residual_pct"
echo "vctrl_step_20ns_mv = $&vctrl_step_20ns_mv"
echo "vctrl_step_50ns_mv = $&vctrl_step_50ns_mv"
echo "vctrl_step_110ns_mv = $&vctrl_step_110ns_mv"
echo "vctrl_step_peak_mv = $&vctrl_step_peak_mv"
echo "vctrl_step_final_mv = $&vctrl_step_final_mv"
rusage all
.endc
.end
