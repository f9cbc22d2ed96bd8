// Truka low-noise amplifier, real-number model

module truka_lna;
  import network::*;

  localparam int MAX_FREQUENCIES = 200;
  localparam int MAX_WIRES = 400;

  // nodes of the amplifier, 0 is ground
  localparam int PORT1 = 1, RFIN = 2, BASE = 3, COL = 4, LP1 = 5, DROP = 6, VB1 = 7, GND_B1 = 8, GND_DEC1 = 9;
  localparam int LS2 = 10, BASE2 = 11, E2 = 12, MID = 13, BASE3 = 14, COL3 = 15, LP2 = 16, RFOUT = 17, VB2 = 18;
  localparam int VCC = 19, DAMP = 20, GND_B3 = 21, GND_DEC2 = 22, CB3 = 23, VBTOP = 24;
  localparam int NODES = 24;

  // coil_q10: series and shunt loss, each a Q of 20 at 31 GHz
  localparam real COIL_Q_RADIANS = 1.9478e11;
  localparam real COIL_LOSS_Q = 20.0;

  // devices, in the order of the two-tone analysis
  localparam int DEVICES = 3;
  localparam int DEVICE_FIELDS = 19;
  localparam int UNITS = 0, A1 = 1, A2 = 2, A3 = 3, B1 = 4, B2 = 5, B3 = 6, IC = 7, IB = 8, VCE = 9, VBE = 10;
  localparam int IC_PER_KELVIN = 11, IB_PER_KELVIN = 12, A1_PER_KELVIN = 13, B1_PER_KELVIN = 14;
  localparam int ZTH_RE = 15, ZTH_IM = 16, RB = 17, RISE = 18;

  // scalars that are not a device's
  localparam int TEMPERATURE_K = DEVICES * DEVICE_FIELDS, SOURCE_OHM = TEMPERATURE_K + 1, BLOCK_FARAD = TEMPERATURE_K + 2;
  localparam int FEED_HENRY = TEMPERATURE_K + 3, RETURN_HENRY = TEMPERATURE_K + 4, COIL_LE = TEMPERATURE_K + 5;
  localparam int COIL_LP1 = TEMPERATURE_K + 6, COIL_LS = TEMPERATURE_K + 7, COIL_LE2 = TEMPERATURE_K + 8;
  localparam int COIL_LP2 = TEMPERATURE_K + 9;
  localparam int SCALARS = TEMPERATURE_K + 10;

  // tables: each device's unit Y-matrix to ground (base, collector, emitter), the passives of the cores, the bias network,
  // the gain step
  localparam int PASSIVES = 18;
  localparam int Y_DEVICE = 0, PASSIVE = 9 * DEVICES, Z_VB1 = PASSIVE + PASSIVES, Z_VB2 = Z_VB1 + 1;
  localparam int Y_STEP = Z_VB2 + 1;
  localparam int TABLES = Y_STEP + 1;

  string parameter_file, sweep_file;
  real scalar_value [0:SCALARS-1];
  bit scalar_seen [0:SCALARS-1];
  complex_t table_value [0:TABLES-1][0:MAX_FREQUENCIES-1];
  int table_rows [0:TABLES-1];
  real frequency_hz [0:MAX_FREQUENCIES-1];
  int frequency_count;
  int wire_a [0:MAX_WIRES-1], wire_b [0:MAX_WIRES-1];
  real wire_farad [0:MAX_WIRES-1];
  int wire_count;

  // nets of each passive and of each device (collector, base, emitter)
  int passive_a [0:PASSIVES-1] = '{VB1, BASE, LP1, DROP, DROP, DROP, LS2, VB2, VCC, BASE3, LP2, COL3, VCC, VCC, DAMP, CB3,
                                   BASE3, VBTOP};
  int passive_b [0:PASSIVES-1] = '{BASE, GND_B1, DROP, VCC, 0, GND_DEC1, BASE2, BASE2, BASE3, CB3, VCC, RFOUT,
                                   GND_DEC2, DAMP, GND_DEC2, GND_B3, VBTOP, VCC};
  int device_collector [0:DEVICES-1] = '{COL, MID, COL3};
  int device_base [0:DEVICES-1] = '{BASE, BASE2, BASE3};
  int device_emitter [0:DEVICES-1] = '{RFIN, E2, MID};

  // names in the parameter file, each at its index
  string node_names [0:NODES] = '{"gnd", "port1", "rfin", "base", "col", "lp1", "drop", "vb1", "gnd_b1", "gnd_dec1",
                                  "ls2", "base2", "e2", "mid", "base3", "col3", "lp2", "rfout", "vb2", "vcc", "damp",
                                  "gnd_b3", "gnd_dec2", "cb3", "vbtop"};
  string passive_names [0:PASSIVES-1] = '{"r_iso1", "c_b1", "r1", "r_drop", "r_tap", "c_dec1", "c_c", "r_iso2", "r_b3",
                                          "c_b3", "r2", "c_out", "c_dec2", "r_damp", "c_damp", "r_stop", "r_vb",
                                          "c_vb"};
  string device_names [0:DEVICES-1] = '{"q1", "q2", "q3"};
  string field_names [0:DEVICE_FIELDS-1] = '{"units", "a1", "a2", "a3", "b1", "b2", "b3", "ic", "ib", "vce", "vbe",
                                             "ic_per_kelvin", "ib_per_kelvin", "a1_per_kelvin", "b1_per_kelvin",
                                             "zth_re", "zth_im", "rb", "rise"};
  string scalar_names [TEMPERATURE_K:SCALARS-1] = '{"temperature_k", "source_ohm", "block_farad", "feed_henry",
                                                    "return_henry", "coil_le", "coil_lp1", "coil_ls", "coil_le2",
                                                    "coil_lp2"};

  function automatic int passive_index(string name);
    for (int i = 0; i < PASSIVES; i++) if (passive_names[i] == name) return i;
    return -1;
  endfunction

  function automatic int device_index(string name);
    for (int i = 0; i < DEVICES; i++) if (device_names[i] == name) return i;
    return -1;
  endfunction

  function automatic int field_index(string name);
    for (int i = 0; i < DEVICE_FIELDS; i++) if (field_names[i] == name) return i;
    return -1;
  endfunction

  function automatic int scalar_index(string name);
    for (int i = TEMPERATURE_K; i < SCALARS; i++) if (scalar_names[i] == name) return i;
    return -1;
  endfunction

  function automatic int table_index(string name);
    if (name == "z_vb1") return Z_VB1;
    if (name == "z_vb2") return Z_VB2;
    if (name == "y_step") return Y_STEP;
    if (passive_index(name) >= 0) return PASSIVE + passive_index(name);
    return -1;
  endfunction

  // Y-matrix entries as row and column terminal, numbered base 1, collector 2, emitter 3
  function automatic int y_index(int entry);
    if (entry / 10 < 1 || entry / 10 > 3 || entry % 10 < 1 || entry % 10 > 3) return -1;
    return 3 * (entry / 10 - 1) + entry % 10 - 1;
  endfunction

  function automatic bit is_unnamed(string name);
    return name.len() > 4 && name[0] == "n" && name[1] == "e" && name[2] == "t" && name[3] == "_";
  endfunction

  // wiring nets: Magic's unnamed nets are taken as ground
  function automatic int node_index(string name);
    for (int i = 0; i <= NODES; i++) if (node_names[i] == name) return i;
    return is_unnamed(name) ? 0 : -1;
  endfunction

  // read the parameter file, failing on anything it does not expect
  task automatic read_parameters(string path);
    int file, fields, index, row, line, entry, device, field;
    string kind, name, other;
    real value, re, im;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    frequency_count = 0;
    wire_count = 0;
    for (int i = 0; i < SCALARS; i++) scalar_seen[i] = 0;
    for (int i = 0; i < TABLES; i++) table_rows[i] = 0;
    line = 0;
    while (!$feof(file)) begin
      line++;
      fields = $fscanf(file, "%s", kind);
      if (fields != 1) begin
        if ($feof(file)) break;
        $fatal(1, "model: %s line %0d is not readable", path, line);
      end
      if (kind == "frequency") begin
        fields = $fscanf(file, "%d %g\n", row, value);
        if (fields != 2 || row != frequency_count || row >= MAX_FREQUENCIES || value <= 0.0)
          $fatal(1, "model: %s line %0d is not a frequency in order", path, line);
        frequency_hz[row] = value;
        frequency_count++;
      end else if (kind == "scalar") begin
        fields = $fscanf(file, "%s %g\n", name, value);
        index = scalar_index(name);
        if (fields != 2 || index < 0 || scalar_seen[index])
          $fatal(1, "model: %s line %0d is not a new, known scalar", path, line);
        scalar_value[index] = value;
        scalar_seen[index] = 1;
      end else if (kind == "device") begin
        fields = $fscanf(file, "%s %s %g\n", name, other, value);
        device = device_index(name);
        field = field_index(other);
        if (fields != 3 || device < 0 || field < 0 || scalar_seen[device * DEVICE_FIELDS + field])
          $fatal(1, "model: %s line %0d is not a new, known device parameter", path, line);
        scalar_value[device * DEVICE_FIELDS + field] = value;
        scalar_seen[device * DEVICE_FIELDS + field] = 1;
      end else if (kind == "device_y") begin
        fields = $fscanf(file, "%s %d %d %g %g\n", name, entry, row, re, im);
        device = device_index(name);
        if (fields != 5 || device < 0 || y_index(entry) < 0)
          $fatal(1, "model: %s line %0d is not a known device's Y-parameter", path, line);
        index = Y_DEVICE + 9 * device + y_index(entry);
        if (row != table_rows[index] || row >= frequency_count)
          $fatal(1, "model: %s line %0d is not the next row of its Y-parameter", path, line);
        table_value[index][row] = cplx(re, im);
        table_rows[index]++;
      end else if (kind == "table") begin
        fields = $fscanf(file, "%s %d %g %g\n", name, row, re, im);
        index = table_index(name);
        if (fields != 4 || index < 0 || row != table_rows[index] || row >= frequency_count)
          $fatal(1, "model: %s line %0d is not a known table's next row", path, line);
        table_value[index][row] = cplx(re, im);
        table_rows[index]++;
      end else if (kind == "wire") begin
        fields = $fscanf(file, "%s %s %g\n", name, other, value);
        if (fields != 3 || node_index(name) < 0 || node_index(other) < 0 || value < 0.0 || wire_count >= MAX_WIRES)
          $fatal(1, "model: %s line %0d is not a wire between known nets", path, line);
        wire_a[wire_count] = node_index(name);
        wire_b[wire_count] = node_index(other);
        wire_farad[wire_count] = value;
        wire_count++;
      end
      else $fatal(1, "model: %s line %0d starts with '%s'", path, line, kind);
    end
    $fclose(file);

    // check that every parameter came, each table at every frequency
    for (int i = 0; i < SCALARS; i++)
      if (!scalar_seen[i]) $fatal(1, "model: %s lacks scalar number %0d", path, i);
    for (int i = 0; i < TABLES; i++)
      if (table_rows[i] != frequency_count) $fatal(1, "model: %s gives table number %0d at %0d of %0d frequencies",
                                                   path, i, table_rows[i], frequency_count);
    if (frequency_count < 3) $fatal(1, "model: %s gives only %0d frequencies", path, frequency_count);
  endtask

  function automatic real scalar(int index);
    return scalar_value[index];
  endfunction

  function automatic real device_scalar(int device, int field);
    return scalar_value[device * DEVICE_FIELDS + field];
  endfunction

  function automatic int frequency_index(real hertz);
    for (int row = 0; row < frequency_count; row++)
      if ($abs(frequency_hz[row] - hertz) <= 1e-9 * hertz) return row;
    $fatal(1, "model: the parameters hold no point at %g Hz", hertz);
    return -1;
  endfunction

  // coil_q10: R_series + (L parallel R_shunt)
  function automatic complex_t coil(real henry, real hertz);
    complex_t core;
    core = cinv(cadd(cinv(inductor(henry, hertz)), cplx(1.0 / (henry * COIL_Q_RADIANS * COIL_LOSS_Q), 0)));
    return cadd(cplx(henry * COIL_Q_RADIANS / COIL_LOSS_Q, 0), core);
  endfunction

  // group admittance from terminal column into terminal row, numbered base 1, collector 2, emitter 3
  function automatic complex_t group_y(int device, int row_terminal, int column_terminal, int row);
    return cscale(device_scalar(device, UNITS),
                  table_value[Y_DEVICE + 9 * device + 3 * (row_terminal - 1) + column_terminal - 1][row]);
  endfunction

  function automatic int terminal(int device, int number);
    return number == 1 ? device_base[device] : number == 2 ? device_collector[device] : device_emitter[device];
  endfunction

  // fill the nodal equations of the whole amplifier at one frequency
  task automatic build(int row);
    real hertz;
    abcd_t ground_return;
    hertz = frequency_hz[row];
    clear_network(NODES);
    ground_return = series(inductor(scalar(RETURN_HENRY), hertz));

    // source, input coupling, load and supply feed of the bench
    stamp_admittance(PORT1, 0, cplx(1.0 / scalar(SOURCE_OHM), 0));
    stamp_admittance(PORT1, RFIN, cinv(capacitor(scalar(BLOCK_FARAD), hertz)));
    stamp_admittance(RFOUT, 0, cplx(1.0 / scalar(SOURCE_OHM), 0));
    stamp_abcd(VCC, 0, series(inductor(scalar(FEED_HENRY), hertz)));

    // coil network, each emitter coil in series with its ground return
    stamp_abcd(RFIN, 0, cascade(series(coil(scalar(COIL_LE), hertz)), ground_return));
    stamp_abcd(COL, LP1, series(coil(scalar(COIL_LP1), hertz)));
    stamp_abcd(COL, LS2, series(coil(scalar(COIL_LS), hertz)));
    stamp_abcd(E2, 0, cascade(series(coil(scalar(COIL_LE2), hertz)), ground_return));
    stamp_abcd(COL3, LP2, series(coil(scalar(COIL_LP2), hertz)));

    // ground returns of the bypass capacitors
    stamp_abcd(GND_B1, 0, ground_return);
    stamp_abcd(GND_DEC1, 0, ground_return);
    stamp_abcd(GND_B3, 0, ground_return);
    stamp_abcd(GND_DEC2, 0, ground_return);

    // passives of the cores and the bias network
    for (int p = 0; p < PASSIVES; p++) stamp_admittance(passive_a[p], passive_b[p], table_value[PASSIVE + p][row]);
    stamp_admittance(VB1, 0, cinv(table_value[Z_VB1][row]));
    stamp_admittance(VB2, 0, cinv(table_value[Z_VB2][row]));

    // the gain step at Q1's collector, in the mode of the parameter file
    stamp_admittance(COL, 0, table_value[Y_STEP][row]);

    // devices, each a group of equal units with its substrate on ground
    for (int d = 0; d < DEVICES; d++)
      for (int to = 1; to <= 3; to++)
        for (int from = 1; from <= 3; from++)
          add_entry(terminal(d, to), terminal(d, from), group_y(d, to, from, row));

    // wiring of the drawn cores and between the blocks
    for (int w = 0; w < wire_count; w++)
      stamp_admittance(wire_a[w], wire_b[w], cplx(0, 2.0 * PI * hertz * wire_farad[w]));
  endtask

  // drive the input with a 1 V open-circuit source behind the source resistance
  task automatic drive_source();
    clear_drive();
    inject(PORT1, 0, cplx(1.0 / scalar(SOURCE_OHM), 0));
  endtask

  // output noise density of every source, from the adjoint response at the output
  function automatic real output_noise(int row);
    complex_t z [0:MAX_NODES-1];
    complex_t y11, y21, rb_response;
    real ambient, total, units;
    ambient = scalar(TEMPERATURE_K);
    for (int n = 0; n <= NODES; n++) z[n] = voltage[n];
    total = 0.0;

    // thermal noise of the lossy coils, passives and bias network
    total += 4.0 * BOLTZMANN * ambient * re_of(cinv(cadd(coil(scalar(COIL_LE), frequency_hz[row]),
                                                        inductor(scalar(RETURN_HENRY), frequency_hz[row]))))
             * cabs2(z[RFIN]);
    total += 4.0 * BOLTZMANN * ambient * re_of(cinv(coil(scalar(COIL_LP1), frequency_hz[row]))) * cabs2(csub(z[COL], z[LP1]));
    total += 4.0 * BOLTZMANN * ambient * re_of(cinv(coil(scalar(COIL_LS), frequency_hz[row]))) * cabs2(csub(z[COL], z[LS2]));
    total += 4.0 * BOLTZMANN * ambient * re_of(cinv(cadd(coil(scalar(COIL_LE2), frequency_hz[row]),
                                                        inductor(scalar(RETURN_HENRY), frequency_hz[row]))))
             * cabs2(z[E2]);
    total += 4.0 * BOLTZMANN * ambient * re_of(cinv(coil(scalar(COIL_LP2), frequency_hz[row]))) * cabs2(csub(z[COL3], z[LP2]));
    for (int p = 0; p < PASSIVES; p++)
      total += 4.0 * BOLTZMANN * ambient * re_of(table_value[PASSIVE + p][row]) * cabs2(csub(z[passive_a[p]], z[passive_b[p]]));
    total += 4.0 * BOLTZMANN * ambient * re_of(cinv(table_value[Z_VB1][row])) * cabs2(z[VB1]);
    total += 4.0 * BOLTZMANN * ambient * re_of(cinv(table_value[Z_VB2][row])) * cabs2(z[VB2]);
    total += 4.0 * BOLTZMANN * ambient * re_of(table_value[Y_STEP][row]) * cabs2(z[COL]);

    // shot noise of each device and the thermal noise of its base resistance
    for (int d = 0; d < DEVICES; d++) begin
      units = device_scalar(d, UNITS);
      total += 2.0 * CHARGE * units * device_scalar(d, IC) * cabs2(csub(z[device_collector[d]], z[device_emitter[d]]));
      total += 2.0 * CHARGE * units * device_scalar(d, IB) * cabs2(csub(z[device_base[d]], z[device_emitter[d]]));
      y11 = group_y(d, 1, 1, row);
      y21 = group_y(d, 2, 1, row);
      rb_response = csub(cmul(cadd(y11, y21), z[device_emitter[d]]),
                         cadd(cmul(y11, z[device_base[d]]), cmul(y21, z[device_collector[d]])));
      total += 4.0 * BOLTZMANN * (ambient + device_scalar(d, RISE)) * device_scalar(d, RB) / units * cabs2(rb_response);
    end
    return total;
  endfunction

  // responses of one frequency class for the two-tone analysis
  task automatic two_tone_responses(int class_index, int row);
    build(row);
    for (int d = 0; d < DEVICES; d++)
      for (int p = 0; p < 4; p++) device_y[class_index][d][p] = group_y(d, p / 2 + 1, p % 2 + 1, row);

    drive_source();
    solve_network(0);
    for (int d = 0; d < DEVICES; d++) begin
      source_to_vbe[class_index][d] = across(device_base[d], device_emitter[d]);
      source_to_vce[class_index][d] = across(device_collector[d], device_emitter[d]);
    end
    source_to_output[class_index] = voltage[RFOUT];

    // branch currents run inside each device, collector or base to emitter
    for (int j = 0; j < 2 * DEVICES; j++) begin
      clear_drive();
      inject(device_emitter[j / 2], j % 2 == 0 ? device_collector[j / 2] : device_base[j / 2], cplx(1, 0));
      solve_network(0);
      for (int d = 0; d < DEVICES; d++) begin
        injection_to_vbe[class_index][d][j] = across(device_base[d], device_emitter[d]);
        injection_to_vce[class_index][d][j] = across(device_collector[d], device_emitter[d]);
      end
      injection_to_output[class_index][j] = voltage[RFOUT];
    end
  endtask

  // load the nonlinear terms of each device group
  task automatic load_devices();
    real units;
    device_count = DEVICES;
    for (int d = 0; d < DEVICES; d++) begin
      units = device_scalar(d, UNITS);
      for (int order = 1; order <= 3; order++) begin
        collector_term[d][order] = units * device_scalar(d, A1 + order - 1);
        base_term[d][order] = units * device_scalar(d, B1 + order - 1);
      end
      collector_current[d] = units * device_scalar(d, IC);
      base_current[d] = units * device_scalar(d, IB);
      collector_voltage[d] = device_scalar(d, VCE);
      base_voltage[d] = device_scalar(d, VBE);
      collector_per_kelvin[d] = units * device_scalar(d, IC_PER_KELVIN);
      base_per_kelvin[d] = units * device_scalar(d, IB_PER_KELVIN);
      collector_slope_per_kelvin[d] = units * device_scalar(d, A1_PER_KELVIN);
      base_slope_per_kelvin[d] = units * device_scalar(d, B1_PER_KELVIN);

      // units share the power equally, so the group sees one unit's thermal impedance over its count
      thermal_impedance[d] = cscale(1.0 / units, cplx(device_scalar(d, ZTH_RE), device_scalar(d, ZTH_IM)));
    end
  endtask

  initial begin
    int sweep, fundamental, difference, second;
    real s21_fundamental_db, amplitude, input_dbm, output_dbm, product_dbm, iip3, iip3_cubic, iip3_stage1;
    complex_t s21, s11, gain;
    real noise_factor, noise_density;

    if (!$value$plusargs("parameters=%s", parameter_file)) $fatal(1, "model: give +parameters=FILE");
    if (!$value$plusargs("sweep=%s", sweep_file)) $fatal(1, "model: give +sweep=FILE");
    read_parameters(parameter_file);
    difference = frequency_index(50e6);
    fundamental = frequency_index(31e9);
    second = frequency_index(62e9);

    // sweep S-parameters and input-referred noise
    sweep = $fopen(sweep_file, "w");
    if (sweep == 0) $fatal(1, "model: cannot write %s", sweep_file);
    $fdisplay(sweep, "frequency s21_db s11_db nf_db inoise");
    for (int row = 0; row < frequency_count; row++) begin
      if (frequency_hz[row] < 1e9) continue;
      build(row);
      drive_source();
      solve_network(0);
      gain = voltage[RFOUT];
      s21 = cscale(2.0, gain);
      s11 = csub(cscale(2.0, voltage[PORT1]), cplx(1, 0));
      clear_drive();
      inject(RFOUT, 0, cplx(1, 0));
      solve_network(1);
      noise_density = output_noise(row);
      noise_factor = 1.0 + noise_density / (4.0 * BOLTZMANN * 290.0 * scalar(SOURCE_OHM) * cabs2(gain));
      $fdisplay(sweep, "%.6e %.6f %.6f %.6f %.6e", frequency_hz[row], db20(s21), db20(s11), 10.0 * $log10(noise_factor),
                $sqrt(noise_density / cabs2(gain)));
      if (row == fundamental) s21_fundamental_db = db20(s21);
    end
    $fclose(sweep);

    // two tones of -40 dBm available each
    two_tone_responses(FUNDAMENTAL, fundamental);
    two_tone_responses(DIFFERENCE, difference);
    two_tone_responses(SECOND, second);
    load_devices();
    amplitude = $sqrt(8.0 * scalar(SOURCE_OHM) * 1e-7);
    two_tone(amplitude, scalar(SOURCE_OHM), scalar(SOURCE_OHM), 1, input_dbm, output_dbm, product_dbm, iip3);
    two_tone(amplitude, scalar(SOURCE_OHM), scalar(SOURCE_OHM), 0, input_dbm, output_dbm, product_dbm, iip3_cubic);

    // stage 1 alone: Q1 as the only nonlinear device
    device_count = 1;
    two_tone(amplitude, scalar(SOURCE_OHM), scalar(SOURCE_OHM), 1, input_dbm, output_dbm, product_dbm, iip3_stage1);

    $display("s21_model_db = %.6f", s21_fundamental_db);
    $display("iip3_dbm = %.6f", iip3);
    $display("iip3_cubic_dbm = %.6f", iip3_cubic);
    $display("iip3_stage1_dbm = %.6f", iip3_stage1);
    $finish;
  end

endmodule
