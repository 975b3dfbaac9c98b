// ----------------------------------------------------------------------------
// model_parameters.sv  Corner parameters of the real-number model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

package model_parameters;

    real fref_hz;
    real band_low_hz  [32];
    real band_high_hz [32];
    real kv_fine_per_v;
    real icp_unit_a;
    real pump_mismatch;
    real r_ohm;
    real c_ripple_f;
    real bbpd_offset_s;
    real pfd_reset_s;
    real divider_delay_s;
    real fb_duty [11];
    bit  loaded = 1'b0;

    // The file holds one key per line followed by its values, written by
    // model/simulation.py from the JSON parameter file.
    function automatic void load(string path);
        int    fd;
        int    count;
        int    found;
        string key;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "parameter file %s cannot be opened", path);
        found = 0;
        while ($fscanf(fd, "%s", key) == 1) begin
            count = 0;
            if      (key == "fref_hz")         count = $fscanf(fd, "%f", fref_hz);
            else if (key == "kv_fine_per_v")   count = $fscanf(fd, "%f", kv_fine_per_v);
            else if (key == "icp_unit_a")      count = $fscanf(fd, "%f", icp_unit_a);
            else if (key == "pump_mismatch")   count = $fscanf(fd, "%f", pump_mismatch);
            else if (key == "r_ohm")           count = $fscanf(fd, "%f", r_ohm);
            else if (key == "c_ripple_f")      count = $fscanf(fd, "%f", c_ripple_f);
            else if (key == "bbpd_offset_s")   count = $fscanf(fd, "%f", bbpd_offset_s);
            else if (key == "pfd_reset_s")     count = $fscanf(fd, "%f", pfd_reset_s);
            else if (key == "divider_delay_s") count = $fscanf(fd, "%f", divider_delay_s);
            else if (key == "band_low_hz")     for (int i = 0; i < 32; i++) count += $fscanf(fd, "%f", band_low_hz[i]);
            else if (key == "band_high_hz")    for (int i = 0; i < 32; i++) count += $fscanf(fd, "%f", band_high_hz[i]);
            else if (key == "fb_duty")         for (int i = 0; i < 11; i++) count += $fscanf(fd, "%f", fb_duty[i]);
            else $fatal(1, "unknown key %s in %s", key, path);

            if (count != ((key == "band_low_hz" || key == "band_high_hz") ? 32 : (key == "fb_duty") ? 11 : 1))
                $fatal(1, "bad values of %s in %s", key, path);
            found++;
        end
        $fclose(fd);
        if (found != 12) $fatal(1, "%s holds %0d keys, 12 expected", path, found);
        loaded = 1'b1;
    endfunction

    // ------------------------------------------------------------ ring law
    function automatic real band_frequency(int band, int code);
        return band_low_hz[band] + (band_high_hz[band] - band_low_hz[band]) * code / 1023.0;
    endfunction

endpackage
