// A measured curve y(x) with one or two y columns, read from a file at run time and
// interpolated piecewise-linearly. A value asked for outside the table stops the run.
// The file holds "x y0 [y1]" lines with x rising. Its owner calls load with the name of the
// plusarg that gives the path (for example ring_ap for +ring_ap=path).
`timescale 1ns / 1ps

module curve #(
  parameter int COLUMNS = 1
);

  localparam int MAX_POINTS = 64;

  // The model adds the DAC and transconductor tables, and the overload segments that end a
  // ring's table measure the same extremes with the DACs' own rows a fraction of a nanoampere
  // apart. So a value past an end by up to 0.2% of the span reads as the end value, never as
  // an extrapolation, and anything further stops the run.
  localparam real END_TOLERANCE = 0.002;

  real   x [MAX_POINTS];
  real   y [2 * MAX_POINTS];
  int    points = 0;
  string name = "";

  function automatic real value(real at, int column);
    int k;
    real slack;
    slack = END_TOLERANCE * (x[points - 1] - x[0]);
    if (at < x[0] - slack || at > x[points - 1] + slack)
      $fatal(1, "%s: %g lies outside the table, %g to %g", name, at, x[0], x[points - 1]);
    if (at <= x[0])
      return y[column];
    if (at >= x[points - 1])
      return y[2 * (points - 1) + column];
    k = 0;
    while (k < points - 2 && at > x[k + 1])
      k++;
    return y[2 * k + column] + (y[2 * (k + 1) + column] - y[2 * k + column]) *
           (at - x[k]) / (x[k + 1] - x[k]);
  endfunction

  task automatic load(input string plusarg);
    string path, line;
    int file, found;
    real xi, y0, y1;
    name = plusarg;
    points = 0;
    if (!$value$plusargs({plusarg, "=%s"}, path))
      $fatal(1, "no +%s=path plusarg", plusarg);
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "%s: cannot read %s", plusarg, path);
    while ($fgets(line, file)) begin
      y1 = 0.0;
      if (COLUMNS == 1)
        found = $sscanf(line, "%f %f", xi, y0);
      else
        found = $sscanf(line, "%f %f %f", xi, y0, y1);
      if (found == 1 + COLUMNS) begin
        if (points == MAX_POINTS)
          $fatal(1, "%s: more than %0d points in %s", plusarg, MAX_POINTS, path);
        if (points > 0 && xi <= x[points - 1])
          $fatal(1, "%s: x must rise in %s", plusarg, path);
        x[points] = xi;
        y[2 * points] = y0;
        y[2 * points + 1] = y1;
        points++;
      end else if (found > 0 || line.len() > 1) begin
        $fatal(1, "%s: unreadable line in %s: %s", plusarg, path, line);
      end
    end
    $fclose(file);
    if (points < 2)
      $fatal(1, "%s: %s holds fewer than two points", plusarg, path);
  endtask

endmodule
