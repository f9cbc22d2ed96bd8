// Complex network arithmetic for the Truka model

package network;

  // complex number as the bits of two reals, so that functions and arrays can carry it
  typedef logic [127:0] complex_t;

  // ABCD matrix as four complex numbers, A B C D from the top
  typedef logic [511:0] abcd_t;

  localparam int MAX_NODES = 32;
  localparam int MAX_DEVICES = 4;
  localparam int MAX_INJECTIONS = 2 * MAX_DEVICES;

  // frequency classes of the two-tone products
  localparam int FUNDAMENTAL = 0;
  localparam int DIFFERENCE = 1;
  localparam int SECOND = 2;

  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;

  // complex arithmetic
  function automatic complex_t cplx(real re, real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  function automatic real re_of(complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im_of(complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t cadd(complex_t x, complex_t y);
    return cplx(re_of(x) + re_of(y), im_of(x) + im_of(y));
  endfunction

  function automatic complex_t csub(complex_t x, complex_t y);
    return cplx(re_of(x) - re_of(y), im_of(x) - im_of(y));
  endfunction

  function automatic complex_t cmul(complex_t x, complex_t y);
    return cplx(re_of(x) * re_of(y) - im_of(x) * im_of(y), re_of(x) * im_of(y) + im_of(x) * re_of(y));
  endfunction

  function automatic complex_t cscale(real k, complex_t x);
    return cplx(k * re_of(x), k * im_of(x));
  endfunction

  function automatic complex_t cconj(complex_t x);
    return cplx(re_of(x), -im_of(x));
  endfunction

  function automatic real cabs2(complex_t x);
    return re_of(x) * re_of(x) + im_of(x) * im_of(x);
  endfunction

  function automatic real cabs(complex_t x);
    return $sqrt(cabs2(x));
  endfunction

  function automatic complex_t cdiv(complex_t x, complex_t y);
    real denominator;
    denominator = cabs2(y);
    if (denominator == 0.0) $fatal(1, "network: division by a complex zero");
    return cscale(1.0 / denominator, cmul(x, cconj(y)));
  endfunction

  function automatic complex_t cinv(complex_t x);
    return cdiv(cplx(1.0, 0.0), x);
  endfunction

  function automatic real db20(complex_t x);
    return 20.0 * $log10(cabs(x));
  endfunction

  // impedances of ideal elements
  function automatic complex_t inductor(real henry, real hertz);
    return cplx(0.0, 2.0 * PI * hertz * henry);
  endfunction

  function automatic complex_t capacitor(real farad, real hertz);
    return cinv(cplx(0.0, 2.0 * PI * hertz * farad));
  endfunction

  // ABCD matrices
  function automatic abcd_t abcd(complex_t a, complex_t b, complex_t c, complex_t d);
    return {a, b, c, d};
  endfunction

  function automatic complex_t abcd_a(abcd_t m);
    return m[511:384];
  endfunction

  function automatic complex_t abcd_b(abcd_t m);
    return m[383:256];
  endfunction

  function automatic complex_t abcd_c(abcd_t m);
    return m[255:128];
  endfunction

  function automatic complex_t abcd_d(abcd_t m);
    return m[127:0];
  endfunction

  function automatic abcd_t series(complex_t z);
    return abcd(cplx(1, 0), z, cplx(0, 0), cplx(1, 0));
  endfunction

  function automatic abcd_t cascade(abcd_t first, abcd_t second);
    return abcd(cadd(cmul(abcd_a(first), abcd_a(second)), cmul(abcd_b(first), abcd_c(second))),
                cadd(cmul(abcd_a(first), abcd_b(second)), cmul(abcd_b(first), abcd_d(second))),
                cadd(cmul(abcd_c(first), abcd_a(second)), cmul(abcd_d(first), abcd_c(second))),
                cadd(cmul(abcd_c(first), abcd_b(second)), cmul(abcd_d(first), abcd_d(second))));
  endfunction

  // nodal equations, node 0 is ground
  complex_t nodal [0:MAX_NODES-1][0:MAX_NODES-1];
  complex_t drive [0:MAX_NODES-1];
  complex_t voltage [0:MAX_NODES-1];
  int node_count;

  task automatic clear_network(int nodes);
    if (nodes >= MAX_NODES) $fatal(1, "network: %0d nodes is more than %0d", nodes, MAX_NODES - 1);
    node_count = nodes;
    for (int row = 0; row < MAX_NODES; row++) begin
      drive[row] = cplx(0, 0);
      voltage[row] = cplx(0, 0);
      for (int column = 0; column < MAX_NODES; column++) nodal[row][column] = cplx(0, 0);
    end
  endtask

  task automatic clear_drive();
    for (int row = 0; row < MAX_NODES; row++) drive[row] = cplx(0, 0);
  endtask

  task automatic add_entry(int row, int column, complex_t y);
    if (row > 0 && column > 0) nodal[row][column] = cadd(nodal[row][column], y);
  endtask

  // admittance y between nodes a and b
  task automatic stamp_admittance(int a, int b, complex_t y);
    add_entry(a, a, y);
    add_entry(b, b, y);
    add_entry(a, b, cscale(-1.0, y));
    add_entry(b, a, cscale(-1.0, y));
  endtask

  // two-port from node a to node b, both ports on ground, from its ABCD matrix
  task automatic stamp_abcd(int a, int b, abcd_t m);
    complex_t determinant;
    determinant = csub(cmul(abcd_a(m), abcd_d(m)), cmul(abcd_b(m), abcd_c(m)));
    add_entry(a, a, cdiv(abcd_d(m), abcd_b(m)));
    add_entry(a, b, cscale(-1.0, cdiv(determinant, abcd_b(m))));
    add_entry(b, a, cscale(-1.0, cinv(abcd_b(m))));
    add_entry(b, b, cdiv(abcd_a(m), abcd_b(m)));
  endtask

  // current i flowing out of node from_node and into node to_node through the source
  task automatic inject(int to_node, int from_node, complex_t i);
    if (to_node > 0) drive[to_node] = cadd(drive[to_node], i);
    if (from_node > 0) drive[from_node] = csub(drive[from_node], i);
  endtask

  // solve the nodal equations, or their transpose for the adjoint network
  task automatic solve_network(bit transposed);
    complex_t matrix [0:MAX_NODES-1][0:MAX_NODES-1];
    complex_t rhs [0:MAX_NODES-1];
    complex_t factor, swap;
    int pivot;
    for (int row = 1; row <= node_count; row++) begin
      rhs[row] = drive[row];
      for (int column = 1; column <= node_count; column++)
        matrix[row][column] = transposed ? nodal[column][row] : nodal[row][column];
    end

    // eliminate with partial pivoting
    for (int column = 1; column <= node_count; column++) begin
      pivot = column;
      for (int row = column + 1; row <= node_count; row++)
        if (cabs2(matrix[row][column]) > cabs2(matrix[pivot][column])) pivot = row;
      if (cabs2(matrix[pivot][column]) == 0.0) $fatal(1, "network: singular nodal matrix at node %0d", column);
      if (pivot != column) begin
        for (int index = 1; index <= node_count; index++) begin
          swap = matrix[column][index];
          matrix[column][index] = matrix[pivot][index];
          matrix[pivot][index] = swap;
        end
        swap = rhs[column];
        rhs[column] = rhs[pivot];
        rhs[pivot] = swap;
      end
      for (int row = column + 1; row <= node_count; row++) begin
        factor = cdiv(matrix[row][column], matrix[column][column]);
        for (int index = column; index <= node_count; index++)
          matrix[row][index] = csub(matrix[row][index], cmul(factor, matrix[column][index]));
        rhs[row] = csub(rhs[row], cmul(factor, rhs[column]));
      end
    end

    // substitute back
    voltage[0] = cplx(0, 0);
    for (int row = node_count; row >= 1; row--) begin
      factor = rhs[row];
      for (int index = row + 1; index <= node_count; index++)
        factor = csub(factor, cmul(matrix[row][index], voltage[index]));
      voltage[row] = cdiv(factor, matrix[row][row]);
    end
  endtask

  function automatic complex_t across(int a, int b);
    return csub(voltage[a], voltage[b]);
  endfunction

  // nonlinear devices of the two-tone analysis, each with a collector and a base branch
  int device_count;
  real collector_term [0:MAX_DEVICES-1][1:3];
  real base_term [0:MAX_DEVICES-1][1:3];
  real collector_current [0:MAX_DEVICES-1];
  real base_current [0:MAX_DEVICES-1];
  real collector_voltage [0:MAX_DEVICES-1];
  real base_voltage [0:MAX_DEVICES-1];
  real collector_per_kelvin [0:MAX_DEVICES-1];
  real base_per_kelvin [0:MAX_DEVICES-1];
  real collector_slope_per_kelvin [0:MAX_DEVICES-1];
  real base_slope_per_kelvin [0:MAX_DEVICES-1];
  complex_t thermal_impedance [0:MAX_DEVICES-1];
  complex_t device_y [0:2][0:MAX_DEVICES-1][0:3];

  // responses of each frequency class: to the source voltage and to each branch current
  complex_t source_to_vbe [0:2][0:MAX_DEVICES-1];
  complex_t source_to_vce [0:2][0:MAX_DEVICES-1];
  complex_t source_to_output [0:2];
  complex_t injection_to_vbe [0:2][0:MAX_DEVICES-1][0:MAX_INJECTIONS-1];
  complex_t injection_to_vce [0:2][0:MAX_DEVICES-1][0:MAX_INJECTIONS-1];
  complex_t injection_to_output [0:2][0:MAX_INJECTIONS-1];

  function automatic real dbm(real watts);
    return 10.0 * $log10(watts / 1e-3);
  endfunction

  function automatic real larger_power(complex_t first, complex_t second);
    return cabs2(first) > cabs2(second) ? cabs2(first) : cabs2(second);
  endfunction

  // two equal tones of the given open-circuit amplitude, second and third order by Volterra series
  task automatic two_tone(input real amplitude, input real source_ohm, input real load_ohm, input bit second_order,
                          output real input_dbm, output real output_dbm, output real product_dbm,
                          output real intercept_dbm);
    complex_t vbe1 [0:MAX_DEVICES-1], vce1 [0:MAX_DEVICES-1];
    complex_t ic1 [0:MAX_DEVICES-1], ib1 [0:MAX_DEVICES-1];
    complex_t vbe_second [0:MAX_DEVICES-1], vbe_difference [0:MAX_DEVICES-1], vce_difference [0:MAX_DEVICES-1];
    complex_t temperature [0:MAX_DEVICES-1], previous [0:MAX_DEVICES-1];
    complex_t current_second [0:MAX_INJECTIONS-1], current_difference [0:MAX_INJECTIONS-1];
    complex_t lower [0:MAX_INJECTIONS-1], upper [0:MAX_INJECTIONS-1];
    complex_t power, ic_difference, ib_difference, lower_out, upper_out, fundamental_out;
    real a2, b2, change;
    int iteration;

    // first order at either tone, both taken at the fundamental
    for (int d = 0; d < device_count; d++) begin
      vbe1[d] = cscale(amplitude, source_to_vbe[FUNDAMENTAL][d]);
      vce1[d] = cscale(amplitude, source_to_vce[FUNDAMENTAL][d]);
      ic1[d] = cadd(cmul(device_y[FUNDAMENTAL][d][2], vbe1[d]), cmul(device_y[FUNDAMENTAL][d][3], vce1[d]));
      ib1[d] = cadd(cmul(device_y[FUNDAMENTAL][d][0], vbe1[d]), cmul(device_y[FUNDAMENTAL][d][1], vce1[d]));
      temperature[d] = cplx(0, 0);
      vbe_second[d] = cplx(0, 0);
      vbe_difference[d] = cplx(0, 0);
      vce_difference[d] = cplx(0, 0);
    end

    if (second_order) begin
      // second order at twice the fundamental, where the junction cannot follow
      for (int k = 0; k < device_count; k++) begin
        current_second[2 * k] = cscale(0.5 * collector_term[k][2], cmul(vbe1[k], vbe1[k]));
        current_second[2 * k + 1] = cscale(0.5 * base_term[k][2], cmul(vbe1[k], vbe1[k]));
      end
      for (int d = 0; d < device_count; d++)
        for (int j = 0; j < 2 * device_count; j++)
          vbe_second[d] = cadd(vbe_second[d], cmul(injection_to_vbe[SECOND][d][j], current_second[j]));

      // second order at the difference, with the junction temperature in the loop
      iteration = 0;
      do begin
        for (int k = 0; k < device_count; k++) begin
          current_difference[2 * k] = cadd(cplx(collector_term[k][2] * cabs2(vbe1[k]), 0),
                                           cscale(collector_per_kelvin[k], temperature[k]));
          current_difference[2 * k + 1] = cadd(cplx(base_term[k][2] * cabs2(vbe1[k]), 0),
                                               cscale(base_per_kelvin[k], temperature[k]));
        end
        change = 0.0;
        for (int d = 0; d < device_count; d++) begin
          vbe_difference[d] = cplx(0, 0);
          vce_difference[d] = cplx(0, 0);
          for (int j = 0; j < 2 * device_count; j++) begin
            vbe_difference[d] = cadd(vbe_difference[d], cmul(injection_to_vbe[DIFFERENCE][d][j], current_difference[j]));
            vce_difference[d] = cadd(vce_difference[d], cmul(injection_to_vce[DIFFERENCE][d][j], current_difference[j]));
          end
          ic_difference = cadd(cadd(cmul(device_y[DIFFERENCE][d][2], vbe_difference[d]),
                                    cmul(device_y[DIFFERENCE][d][3], vce_difference[d])), current_difference[2 * d]);
          ib_difference = cadd(cadd(cmul(device_y[DIFFERENCE][d][0], vbe_difference[d]),
                                    cmul(device_y[DIFFERENCE][d][1], vce_difference[d])), current_difference[2 * d + 1]);

          // dissipated power at the difference: bias times signal, and the beat of the two tones
          power = cadd(cadd(cscale(collector_voltage[d], ic_difference), cscale(collector_current[d], vce_difference[d])),
                       cadd(cscale(base_voltage[d], ib_difference), cscale(base_current[d], vbe_difference[d])));
          power = cadd(power, cplx(re_of(cmul(ic1[d], cconj(vce1[d]))) + re_of(cmul(ib1[d], cconj(vbe1[d]))), 0));
          previous[d] = temperature[d];
          temperature[d] = cmul(thermal_impedance[d], power);
          change += cabs(csub(temperature[d], previous[d]));
        end
        iteration++;
        if (iteration > 200) $fatal(1, "network: the thermal loop did not settle in 200 steps");
      end while (change > 1e-15);
    end

    // third order at 2 f1 - f2 (lower) and 2 f2 - f1 (upper)
    for (int k = 0; k < device_count; k++) begin
      a2 = second_order ? collector_term[k][2] : 0.0;
      b2 = second_order ? base_term[k][2] : 0.0;
      lower[2 * k] = cscale(0.75 * collector_term[k][3], cmul(cmul(vbe1[k], vbe1[k]), cconj(vbe1[k])));
      lower[2 * k + 1] = cscale(0.75 * base_term[k][3], cmul(cmul(vbe1[k], vbe1[k]), cconj(vbe1[k])));
      upper[2 * k] = lower[2 * k];
      upper[2 * k + 1] = lower[2 * k + 1];
      if (second_order) begin
        lower[2 * k] = cadd(lower[2 * k], cadd(
            cscale(a2, cadd(cmul(vbe1[k], cconj(vbe_difference[k])), cmul(cconj(vbe1[k]), vbe_second[k]))),
            cscale(0.5 * collector_slope_per_kelvin[k], cmul(vbe1[k], cconj(temperature[k])))));
        upper[2 * k] = cadd(upper[2 * k], cadd(
            cscale(a2, cadd(cmul(vbe1[k], vbe_difference[k]), cmul(cconj(vbe1[k]), vbe_second[k]))),
            cscale(0.5 * collector_slope_per_kelvin[k], cmul(vbe1[k], temperature[k]))));
        lower[2 * k + 1] = cadd(lower[2 * k + 1], cadd(
            cscale(b2, cadd(cmul(vbe1[k], cconj(vbe_difference[k])), cmul(cconj(vbe1[k]), vbe_second[k]))),
            cscale(0.5 * base_slope_per_kelvin[k], cmul(vbe1[k], cconj(temperature[k])))));
        upper[2 * k + 1] = cadd(upper[2 * k + 1], cadd(
            cscale(b2, cadd(cmul(vbe1[k], vbe_difference[k]), cmul(cconj(vbe1[k]), vbe_second[k]))),
            cscale(0.5 * base_slope_per_kelvin[k], cmul(vbe1[k], temperature[k]))));
      end
    end

    // carry each product to the load and take the larger sideband
    lower_out = cplx(0, 0);
    upper_out = cplx(0, 0);
    for (int j = 0; j < 2 * device_count; j++) begin
      lower_out = cadd(lower_out, cmul(injection_to_output[FUNDAMENTAL][j], lower[j]));
      upper_out = cadd(upper_out, cmul(injection_to_output[FUNDAMENTAL][j], upper[j]));
    end
    fundamental_out = cscale(amplitude, source_to_output[FUNDAMENTAL]);
    input_dbm = dbm(amplitude * amplitude / (8.0 * source_ohm));
    output_dbm = dbm(cabs2(fundamental_out) / (2.0 * load_ohm));
    product_dbm = dbm(larger_power(lower_out, upper_out) / (2.0 * load_ohm));
    intercept_dbm = input_dbm + 0.5 * (output_dbm - product_dbm);
  endtask

endpackage
