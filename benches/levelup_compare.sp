* levelup compare, ${what} of ${cell}
.lib cornerMOShv.lib mos_${corner}
.lib cornerMOSlv.lib mos_${corner}
.lib cornerRES.lib res_${resistors}
.lib cornerDIO.lib dio_${corner}
.include ${netlist}
.temp ${temp}
.option ${options}

vvdd vdd 0 ${vdd}
vvddio vddio 0 ${vddio}
va a 0 ${input}
cload y 0 ${load}
${instance}

${control}
